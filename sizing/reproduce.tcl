# Chosen design of the sizing report at tt

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach library {reference corners runner sweep tables folded report core benches evaluate targets study feedback settle reproduce netlist window starts} {
    source [file join $here lib $library.tcl]
}

# Arguments: the report to write, the folder of the sweeps, and the sizes
# file whose design it repeats
set output [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build sizing reproduce sizing.md]}]
set folder [file normalize [expr {$argc > 1 ? [lindex $argv 1] : [file join $root build sizing]}]]
set committed [expr {$argc > 2 ? [lindex $argv 2] : [file join $root blocks csa sizes.spice]}]
set corner_name tt

sizing::runner::script {
    file delete $output
    set corners [sizing::corners::read [file join $root signoff csa.limits.toml]]
    set corner [lsearch -inline -index 1 $corners $corner_name]
    if {$corner eq ""} {
        error "sizing: the locked limits have no corner $corner_name"
    }
    set run [dict create workers [sizing::runner::workers] spiceinit [file join $root build spiceinit] \
        folder [file join [file dirname $output] runs]]

    # The design that the sizes file records, drawn from the tables
    set chosen [sizing::reproduce::chosen $committed]
    puts "repeating the [dict get $chosen alternative] core with the [dict get $chosen candidate] at $corner_name"
    set design [sizing::study::design [dict get $chosen alternative] $folder \
        [sizing::study::names $corners] [dict get $chosen choices]]

    # The core under the analysis-only servo, drawn by the study's
    # procedures, then the block's netlist with the sizes file's values,
    # with its feedback, and its targets
    set results [sizing::evaluate::run $design [list $corner] [file join [dict get $run folder] core] \
        [dict get $run workers] [dict get $run spiceinit]]
    set core_figures [sizing::feedback::core_figures $results]
    set block [sizing::netlist::design $design [dict get $chosen candidate] {} $committed]
    set full [sizing::feedback::run $block [list $corner] $core_figures $run full]
    set targets [sizing::feedback::targets $block $full [list $corner] $run]
    set starts [sizing::starts::run $block [list $corner] $full [file join [dict get $run folder] starts] \
        [dict get $run workers] [dict get $run spiceinit]]

    # The sizes that the study's procedures give, for the comparison with
    # the sizes file, and the report
    set sizes [file join [file dirname $output] sizes.spice]
    sizing::core::write_sizes [sizing::feedback::with $design [dict get $chosen candidate]] $sizes "tclsh sizing/reproduce.tcl"
    set tables [sizing::study::core_tables $results]
    set target_tables [sizing::feedback::target_tables $targets]
    set text "# Sizing at $corner_name

This page is written by `tclsh sizing/reproduce.tcl` at commit [sizing::report::commit $root [list $output $sizes]]. It repeats the design of `[sizing::report::relative $root $committed]` at $corner_name with the procedures of the sizing report, so that its figures can be compared with the report's. The core under the analysis-only servo is drawn by the study's procedures, and the runs with the DC feedback include the block's netlist `[sizing::report::relative $root [dict get $block netlist]]` with the values of `[sizing::report::relative $root [dict get $block sizes]]`."
    sizing::report::write $output [list $text [sizing::reference::section] \
        [sizing::sweep::section $corners] \
        "## The chosen design at $corner_name\n\n[sizing::study::sizes_table $design]" \
        "### The core under the analysis-only servo\n\n[dict get $tables core]\n\n[dict get $tables loop]\n\n[dict get $tables vref]" \
        "### The DC feedback\n\n[sizing::feedback::demand_table [sizing::feedback::demands $full $core_figures]]\n\n[sizing::feedback::corner_table $full $core_figures]" \
        "### The targets with the DC feedback\n\n[dict get $target_tables targets]\n\n[dict get $target_tables design]" \
        [sizing::starts::section $starts $full]]
}
