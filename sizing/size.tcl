# Sizing report of the preamplifier

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach library {reference corners runner sweep tables folded report core benches evaluate targets study feedback settle netlist window starts leakage} {
    source [file join $here lib $library.tcl]
}

# Arguments: the report to write, then the folder of the sweeps
set output [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build sizing sizing.md]}]
set folder [file normalize [expr {$argc > 1 ? [lindex $argv 1] : [file join $root build sizing]}]]

# The committed report goes with the committed sizes file
set committed [expr {[file normalize $output] eq [file join $root doc sizing.md]}]
set sizes [file join [file dirname $output] sizes.spice]
set command [list tclsh sizing/size.tcl [sizing::report::relative $root $output] [sizing::report::relative $root $folder]]
if {$committed} {
    set sizes [file join $root blocks csa sizes.spice]
    set command "make sizing-doc"
}

sizing::runner::script {
    if {$committed} {
        sizing::report::require_clean $root [list $output $sizes]
    }
    set started [sizing::report::commit $root [list $output $sizes]]
    set previous [sizing::leakage::previous [file join $root doc sizing.md]]
    file delete $output
    set corners [sizing::corners::read [file join $root signoff csa.limits.toml]]
    set crossings [concat $corners [sizing::corners::crossings]]
    set run [dict create workers [sizing::runner::workers] spiceinit [file join $root build spiceinit] \
        folder [file join $folder core]]

    # Reference, starting sizes, the core, its faults and the DC feedback
    set reference [sizing::reference::section]
    set starting [sizing::folded::section $folder $corners]
    set core [sizing::study::run $folder $corners $crossings $run]
    set faults [sizing::study::predict $core $corners $run]
    set feedback [sizing::feedback::study $core $crossings $run]
    set references [sizing::feedback::compare_references $feedback [dict get $core design] $crossings $run]
    if {[dict get $feedback chosen] ne "servo" || [dict get $references chosen] ne $sizing::feedback::rest_reference} {
        error "sizing: the study chose the feedback [dict get $feedback chosen] with the rest reference [dict get $references chosen], and the block's netlist holds the servo with $sizing::feedback::rest_reference"
    }

    # The chosen design's sizes, then its runs on the block's netlist, which
    # reads them: the committed sizes file for the committed report, and
    # for any other report the sizes file beside it, included after the
    # netlist so that its values stand
    set chosen [sizing::feedback::with [dict get $core design] [dict get $feedback chosen]]
    sizing::core::write_sizes $chosen $sizes "tclsh sizing/size.tcl"
    set design [sizing::netlist::design [dict get $core design] [dict get $feedback chosen] {} $sizes]
    set feedback [sizing::feedback::full $feedback $design $crossings $run]
    set startups [sizing::feedback::compare_startups $feedback [dict get $core design] $crossings $run]
    if {[dict get $startups chosen] ne $sizing::feedback::startup_path} {
        error "sizing: the study chose the start-up path [dict get $startups chosen], and the block's netlist holds $sizing::feedback::startup_path"
    }
    set targets [sizing::feedback::targets $design [dict get $feedback full] $crossings $run]
    set starts [sizing::starts::run $design $crossings [dict get $feedback full] \
        [file join [dict get $run folder] starts] [dict get $run workers] [dict get $run spiceinit]]
    set samples [sizing::starts::samples [lsearch -inline -index 1 $corners tt]]
    set sample_rests [sizing::starts::sample_rests $design $samples [file join [dict get $run folder] samples] \
        [dict get $run workers] [dict get $run spiceinit]]
    set sample_starts [sizing::starts::run $design $samples $sample_rests [file join [dict get $run folder] samples] \
        [dict get $run workers] [dict get $run spiceinit]]
    set leakages [sizing::leakage::run $design $crossings [file join [dict get $run folder] leakage] \
        [dict get $run workers] [dict get $run spiceinit]]

    # Report. A file or commit that changed while the study ran refuses
    # the committed report too.
    set commit [sizing::report::commit $root [list $output $sizes]]
    if {$committed} {
        sizing::report::require_clean $root [list $output $sizes]
        if {$commit ne $started} {
            error "sizing: the checkout moved from $started to $commit while the study ran"
        }
    }
    sizing::report::write $output [list [sizing::report::header $command $commit] \
        $reference [sizing::sweep::section $corners] $starting \
        [sizing::study::section $core $folder $corners] \
        [sizing::feedback::section $feedback $targets $references $startups] \
        [sizing::starts::section $starts [dict get $feedback full] $sample_starts $sample_rests] \
        "### The feedback's currents against their leakage\n\n[sizing::leakage::section $design [dict get $feedback full] $leakages $previous]" \
        [sizing::study::fault_section $faults]]
}
