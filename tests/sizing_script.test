# Tests of the sizing scripts as a whole

package require tcltest
namespace import tcltest::*
configure -verbose pe

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set tables [file join $root build sizing tables]
set folder [file join $root build tests sizing_script]
file delete -force $folder
file mkdir $folder
puts "running sizing script tests in $folder"

# Run a script with tclsh and return its exit status and output
proc script {name args} {
    set status [catch {exec tclsh [file join $::root sizing $name] {*}$args 2>@1} output]
    return [list $status [regsub {\nchild process exited abnormally$} $output ""]]
}

# A sweep folder whose tables link to the built ones, with one table garbled
proc garbled_folder {name} {
    global folder tables
    set target [file join $folder garbled tables]
    file mkdir $target
    foreach path [glob -directory $tables *.tbl] {
        file link -symbolic [file join $target [file tail $path]] $path
    }
    file delete [file join $target $name]
    set handle [open [file join $tables $name]]
    set text [read $handle]
    close $handle
    set lines [split $text \n]
    lset lines 2 [regsub {^(\S+)} [lindex $lines 2] {\1x}]
    set handle [open [file join $target $name] w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    return [file dirname $target]
}

test sizing_script-1.1 {the report holds the reference's numbers and every corner} -body {
    if {![file exists $tables]} {
        error "$tables is missing: run make sizing"
    }
    lassign [script size.tcl [file join $folder sizing.md] [file dirname $tables]] status output
    set handle [open [file join $folder sizing.md]]
    set text [read $handle]
    close $handle
    set rows {}
    foreach corner {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot} {
        lappend rows [llength [regexp -all -inline -line "^\\| $corner \\|" $text]]
    }
    list $status [regexp {\| 4950 \| 4949 \|} $text] [regexp {\| 6.62e7 \| 6.623e\+07 \|} $text] \
        [regexp {\| 2.81e7 \| 2.817e\+07 \|} $text] [regexp {\| 48 kOhm \| 48 kOhm at L 0.6 um} $text] \
        [regexp {\| 2.16 mS \| 2.09 mS at kT/q 25.86 mV} $text] $rows
} -result {0 1 1 1 1 1 {2 2 2 2 2 2 2}}

test sizing_script-1.2 {the report stops on a missing table folder} -body {
    lassign [script size.tcl [file join $folder missing.md] [file join $folder nowhere]] status output
    list $status [regexp {sizing: missing table \S+nowhere/tables/pmos_l0.5_tt.tbl} $output] \
        [file exists [file join $folder missing.md]]
} -result {1 1 0}

test sizing_script-1.3 {the report stops on a garbled table} -body {
    set garbled [garbled_folder nmos_l2_ss_hot.tbl]
    lassign [script size.tcl [file join $folder garbled.md] $garbled] status output
    list $status [regexp {sizing: line 3 of \S+nmos_l2_ss_hot.tbl has the value '\S+x'} $output] \
        [file exists [file join $folder garbled.md]]
} -result {1 1 0}

test sizing_script-2.1 {the sweeps refuse a worker count of zero} -setup {
    set saved [expr {[info exists env(SIZING_WORKERS)] ? $env(SIZING_WORKERS) : ""}]
    set env(SIZING_WORKERS) 0
} -body {
    lassign [script sweep_devices.tcl [file join $folder sweeps]] status output
    list $status [lindex [split $output \n] end]
} -cleanup {
    if {$saved eq ""} {
        unset env(SIZING_WORKERS)
    } else {
        set env(SIZING_WORKERS) $saved
    }
} -result {1 {sizing: the number of workers must be a positive integer, not '0'}}

cleanupTests
