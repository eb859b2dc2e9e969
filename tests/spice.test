# Tests of the ngspice helpers

package require tcltest
namespace import tcltest::*
configure -verbose pe

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib spice.tcl]
set folder [file join $root build tests spice]
file mkdir $folder
puts "running ngspice helper tests in $folder"

test spice-1.1 {figure reads the last value of a name} -body {
    spice::figure "Doing analysis at TEMP = 27.000000\ngm_id = 1\ngm_id = 2.398117e+01\n" gm_id
} -result 23.98117

test spice-1.2 {figure refuses a garbled value} -body {
    spice::figure "gm_id = 2.3.9e+01\n" gm_id
} -returnCodes error -match glob -result {*garbled figure gm_id*}

test spice-1.3 {figure refuses nan} -body {
    spice::figure "gm_id = -nan\n" gm_id
} -returnCodes error -match glob -result {*garbled figure gm_id*}

test spice-1.4 {figure refuses a missing name} -body {
    spice::figure "current_ratio = 8\n" gm_id
} -returnCodes error -result {ngspice printed no figure gm_id}

test spice-1.5 {figure_in reads a figure in its unit} -body {
    spice::figure_in "rise_time = 1 ms\nrise_time = 36.27 ns" rise_time ns
} -result 36.27
test spice-1.6 {figure_in refuses another unit, no unit, a garbled value and a missing name} -body {
    set result {}
    foreach {output} [list "rise_time = 36.27 us" "rise_time = 36.27" "rise_time = nan ns" "step = 1 mV"] {
        catch {spice::figure_in $output rise_time ns} message
        lappend result $message
    }
    join $result \n
} -result {ngspice printed rise_time in us, not ns
ngspice printed no figure rise_time in a unit
ngspice printed a garbled figure rise_time = 'nan'
ngspice printed no figure rise_time in a unit}
test spice-2.1 {deck puts the title first} -body {
    lrange [split [spice::deck check mos_ss {} "R1 1 0 1k"] \n] 0 0
} -result {{* check}}

test spice-2.2 {deck includes the model corner and files} -body {
    set lines [split [spice::deck check mos_ss [list /tmp/a.spice] "R1 1 0 1k"] \n]
    list [lindex $lines 1 end] [lindex $lines 2] [lindex $lines end]
} -result {mos_ss {.include /tmp/a.spice} {R1 1 0 1k}}

test spice-3.1 {body drops the title and params keeps the .param lines} -body {
    set path [file join $folder deck.sp]
    set handle [open $path w]
    puts -nonewline $handle "* title\n.param a=1\nR1 1 0 {a}\n.param b=2"
    close $handle
    list [spice::body $path] [spice::params $path]
} -result [list ".param a=1\nR1 1 0 {a}\n.param b=2" ".param a=1\n.param b=2"]

test spice-4.1 {run returns what ngspice prints} -body {
    set output [spice::run [file join $folder divider] \
        "* divider\nV1 1 0 1\nR1 1 2 1k\nR2 2 0 3k\n.control\nop\nprint v(2)\n.endc\n.end"]
    spice::figure $output v(2)
} -result 0.75

test spice-4.2 {run refuses an ngspice error, also where ngspice exits with 0} -body {
    set results {}
    foreach {name netlist command} {
        unknown "X1 1 0 no_such_cell" "op"
        vector "R1 1 0 1k" "print v(7)"
    } {
        catch {
            spice::run [file join $folder $name] \
                "* $name\nV1 1 0 1\n$netlist\n.control\nop\n$command\n.endc\n.end"
        } message
        lappend results [string match "ngspice reported an error*" $message]
    }
    set results
} -result {1 1}

test spice-4.3 {run refuses a simulator that exits with an error} -setup {
    set saved $spice::ngspice
    set spice::ngspice false
} -body {
    spice::run [file join $folder exit] "* exit\n.end"
} -cleanup {
    set spice::ngspice $saved
} -returnCodes error -match glob -result {ngspice failed*}

test spice-4.4 {run refuses a missing simulator} -setup {
    set saved $spice::ngspice
    set spice::ngspice no_such_ngspice
} -body {
    spice::run [file join $folder missing] "* missing\n.end"
} -cleanup {
    set spice::ngspice $saved
} -returnCodes error -result {no_such_ngspice is not on the PATH}

test spice-5.1 {compare accepts a figure within the tolerance} -body {
    spice::compare 101.0 100.0 0.02
} -result {within 2.0 %}

test spice-5.2 {compare reports a factor of 2 and a sign error} -body {
    list [spice::compare 200.0 100.0 0.02] [spice::compare -100.0 100.0 0.02]
} -result {{200 and 100 are 100.00 % apart} {-100 and 100 are 200.00 % apart}}

cleanupTests
