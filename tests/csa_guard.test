# The benches' guard on the preamplifier's operating point

package require tcltest
namespace import tcltest::*
configure -verbose pe

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib spice.tcl]
source [file join $root benches csa loop.tcl]
source [file join $root benches csa headroom.tcl]
set folder [file join $root build tests csa_guard]
set benches [file join $root benches csa]
set decks {pulse noise psrr settle leakage step vref}
puts "running the operating point guard of the preamplifier benches in $folder"

if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}

# Copy the block's netlists into a case folder, with a floating 1 fF node
# inside the subcircuit csa where asked
proc block_copy {name floating} {
    global folder root
    set case [file join $folder $name]
    file delete -force $case
    file mkdir $case
    foreach path [glob [file join $root blocks csa *.spice]] {
        file copy $path $case
    }
    set path [file join $case csa.spice]
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set first [lsearch -regexp $lines {^\.subckt\s+csa\s}]
    set last [lsearch -start [expr {$first + 1}] -regexp $lines {^\.ends}]
    if {$first < 0 || $last < 0} {
        error "guard: [file join $root blocks csa csa.spice] has no subcircuit csa"
    }
    if {$floating} {
        set lines [linsert $lines $last {* Floating node} {Cfloat nfloat VSS 1f}]
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $case
}

# Run one of signoff's benches at tt with no leakage on a copy of the
# block, the cell's schematic pointed at it; returns the exit status and
# the output
proc signoff_bench {bench name floating} {
    global root
    set case [block_copy $name $floating]
    set schematic [string range [file join $case csa.spice] [string length $root/] end]
    if {[auto_execok signoff] eq ""} {
        error "signoff is not on the PATH"
    }
    set here [pwd]
    cd $root
    set status [catch {exec signoff sim signoff/csa.toml $bench --corner tt --schematic --samples 0 \
        --at leak=0 -j 1 -D schematic=$schematic --out [file join $case signoff_$bench] 2>@1} output options]
    cd $here
    set code 0
    if {$status} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {
            error "guard: signoff did not run: $output"
        }
    }
    return [list $code $output]
}

# The line of a bench's run in signoff's output
proc run_line {output bench} {
    set lines [lsearch -all -inline -regexp [split $output \n] "^$bench tt "]
    if {[llength $lines] != 1} {
        error "guard: signoff printed [llength $lines] lines of the $bench run"
    }
    return [lindex $lines 0]
}

# A bench deck on the ideal core that draws the given current into VREF
proc core_deck {bench current} {
    global here
    set handle [open $bench]
    set lines [split [read $handle] \n]
    close $handle
    set include {.include ../../blocks/csa/csa.spice}
    set index [lsearch -exact $lines $include]
    if {$index < 0} {
        error "[file tail $bench] has no line $include"
    }
    lset lines $index ".include [file join $here cases csa working_current.sp]"
    return [join [concat [lrange $lines 0 0] \
        [list {.param vdd=1.2} {.temp 27} {.option seed=1} ".param working=$current"] \
        [lrange $lines 1 end]] \n]
}

# The lines from after a deck's first op to the guard's end
proc guard_lines {text} {
    set lines [split $text \n]
    set first [lsearch -exact $lines op]
    set last [lsearch -exact -start [expr {$first + 1}] $lines end]
    if {$first < 0 || $last < 0} {
        error "guard: the deck has no op followed by a block"
    }
    return [lrange $lines [expr {$first + 1}] $last]
}

# The text of a file
proc contents {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

test csa_guard-1.1 {signoff voids the pulse run at tt on the block with a floating 1 fF node in csa and no shunt} -body {
    lassign [signoff_bench pulse floating 1] code output
    set line [run_line $output pulse]
    puts "  $line"
    list $code [string match {*operating point refused, * uA into VREF*} $line] [string match *efficiency=* $line]
} -result {1 1 0}

test csa_guard-1.2 {the same run on the unchanged block passes the guard and meets its rows} -body {
    lassign [signoff_bench pulse plain 0] code output
    set line [run_line $output pulse]
    puts "  $line"
    list $code [string match *refused* $output] [regexp {efficiency=99\.\d+} $line]
} -result {0 0 1}

test csa_guard-1.3 {signoff voids the headroom bench's run at tt on the block with a floating 1 fF node in csa, and the run on the unchanged block gives its headroom} -body {
    lassign [signoff_bench headroom floating_headroom 1] code output
    set line [run_line $output headroom]
    puts "  $line"
    lassign [signoff_bench headroom plain_headroom 0] plain_code plain_output
    set plain [run_line $plain_output headroom]
    puts "  $plain"
    list $code [string match {*operating point refused, * uA into VREF*} $line] [string match *headroom=* $line] \
        $plain_code [string match *headroom=* $plain]
} -result {1 1 0 0 1}

test csa_guard-2.1 {every bench refuses 31.9 uA into VREF, just under the 32 uA bound} -body {
    set refused {}
    foreach name $decks {
        if {[catch {spice::run [file join $folder under_$name] [core_deck [file join $benches $name.sp] 31.9u]} message]
                && [string match {*operating point refused, 31.* uA into VREF*} $message]} {
            lappend refused $name
        }
    }
    set refused
} -result {pulse noise psrr settle leakage step vref}

test csa_guard-2.2 {the loop bench refuses 31.9 uA into VREF} -body {
    set run [file join $folder under_loop]
    file delete -force $run
    file mkdir $run
    close [open [file join $run .spiceinit] w]
    set handle [open [file join $run header.spice] w]
    puts $handle ".temp 27\n.param vdd=1.2\n.param cd=5p\n.param cl=0\n.param working=31.9u"
    close $handle
    file copy [file join $here cases csa working_current.sp] [file join $run cells.spice]
    set ::env(SIGNOFF_DIR) $run
    set ::env(SIGNOFF_NETLIST) [file join $run cells.spice]
    set ::env(SIGNOFF_HEADER) [file join $run header.spice]
    list [catch {exec tclsh [file join $benches loop.tcl] short none 2>@1} message] \
        [string match {*operating point refused, 31.9 uA into VREF*} $message]
} -result {1 1}

test csa_guard-2.3 {the noise bench takes 32.1 uA into VREF, just over the bound, and prints its ENC} -body {
    set output [spice::run [file join $folder over_noise] [core_deck [file join $benches noise.sp] 32.1u]]
    expr {[spice::figure $output enc] > 0}
} -result 1

test csa_guard-2.4 {a bench with no source Vref cannot read the current, so it is refused and prints no ENC} -body {
    set deck [string map {"Vref vref 0" "Vreference vref 0"} [core_deck [file join $benches noise.sp] 65u]]
    set run [file join $folder no_source]
    list [catch {spice::run $run $deck} message] [string match {ngspice reported an error*} $message] \
        [regexp {operating point refused, 0 uA} [contents [file join $run run.log]]] \
        [catch {spice::figure [contents [file join $run run.log]] enc}]
} -result {1 1 1 1}

test csa_guard-3.1 {the seven decks and the loop and headroom benches' decks hold the same guard right after their op} -body {
    set reference [guard_lines [contents [file join $benches pulse.sp]]]
    set same {}
    foreach name $decks {
        lappend same [expr {[guard_lines [contents [file join $benches $name.sp]]] eq $reference}]
    }
    lappend same [expr {[guard_lines [loop::deck header.spice probed.spice 20]] eq $reference}]
    lappend same [expr {[guard_lines [headroom::deck header.spice cells.spice 0 {}]] eq $reference}]
    list $same [lsearch -inline $reference {if *}]
} -result {{1 1 1 1 1 1 1 1 1} {if not (vref_current >= 32)}}

cleanupTests
