# Device tables for sizing

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach library {corners runner sweep} {
    source [file join $here lib $library.tcl]
}

set folder [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build sizing]}]]
set limits [file join $root signoff csa.limits.toml]
set spiceinit [file join $root build spiceinit]

sizing::runner::script {
    # One worker a core unless SIZING_WORKERS says otherwise
    set workers [sizing::runner::workers]
    set corners [sizing::corners::read $limits]
    file delete -force [file join $folder tables] [file join $folder runs]
    file mkdir [file join $folder tables] [file join $folder runs]
    set jobs [sizing::sweep::jobs $corners $folder]
    puts "sweeping [llength $jobs] devices at [llength $corners] corners with $workers workers into $folder"
    set failures [sizing::sweep::run_all $jobs $workers $spiceinit]
    if {[llength $failures] > 0} {
        puts stderr "sizing: [llength $failures] of [llength $jobs] sweeps failed"
        foreach failure $failures {
            puts stderr "  $failure"
        }
        exit 1
    }
    puts "wrote [llength $jobs] tables in [file join $folder tables]"
}
