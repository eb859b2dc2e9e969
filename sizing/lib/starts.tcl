# One operating point from every start: the operating point that ngspice
# finds from its own defaults, from AOUT and N2 high, and from the end of a
# 10 us and of a 10 ms supply ramp, each against the rest point of the
# design's run (where its start-up ends, released into an operating point)

namespace eval sizing::starts {
    # The starts in the report's order, and the ramps' spans in s
    variable starts {defaults high ramp_10us ramp_10ms}
    variable ramps {ramp_10us 10e-6 ramp_10ms 10e-3}
    # AOUT within 5 mV and the supply current within 5 % of the rest point's
    variable aout_tolerance 0.005
    variable current_tolerance 0.05
    # Mismatch samples at tt, each with its own seed, the first seeds on
    variable samples 30
    variable first_seed 1
}

# What a start is called in the report
proc sizing::starts::label {start} {
    return [dict get {
        defaults {ngspice's defaults}
        high {AOUT and N2 at VDD}
        ramp_10us {end of a 10 us ramp}
        ramp_10ms {end of a 10 ms ramp}
    } $start]
}

# The node set of a start that needs none from a run
proc sizing::starts::nodeset {start corner} {
    switch -- $start {
        defaults {return ""}
        high {
            set vdd [dict get $corner vdd]
            return ".nodeset v(aout)=$vdd v(xcore.n2)=$vdd"
        }
    }
    error "sizing: the start $start takes its node set from a ramp"
}

# How ngspice found an operating point, from its notes: Newton alone,
# gmin or source stepping, or the pseudo-transient that it falls back on
# when both fail. The last is no DC solution unless its slow nodes settled.
proc sizing::starts::method {output} {
    if {[string match "*Transient op finished successfully*" $output]} {
        return pseudo-transient
    }
    if {[regexp {(?i)gmin stepping completed} $output]} {
        return "gmin stepping"
    }
    if {[regexp {(?i)source stepping completed} $output]} {
        return "source stepping"
    }
    if {[regexp {(?i)(stepping failed|transient op failed)} $output]} {
        error "sizing: ngspice reported a failed operating point and no way that it found one"
    }
    return Newton
}

# Read a start's operating point, and its nodes as a node set
proc sizing::starts::read_start {job output} {
    set figures [sizing::benches::figures $output {start_aout start_supply}]
    dict set figures method [method $output]
    dict set figures nodeset [sizing::benches::nodeset $output]
    return $figures
}

# The mismatch samples of a corner, named by their seeds
proc sizing::starts::samples {corner} {
    variable samples
    variable first_seed
    if {![dict exists $corner name]} {
        error "sizing: the mismatch samples need a corner, not '$corner'"
    }
    set result {}
    for {set i 0} {$i < $samples} {incr i} {
        set seed [expr {$first_seed + $i}]
        set sample $corner
        dict set sample name "[dict get $corner name]_sample[format %02d $seed]"
        dict set sample seed $seed
        lappend result $sample
    }
    return $result
}

# The first line of the runner's failure that names a job, or "no result"
proc sizing::starts::reason {failures name} {
    foreach failure $failures {
        if {[string first $name $failure] >= 0} {
            return [lindex [split $failure \n] 0]
        }
    }
    return "no result"
}

# Run one batch of jobs, one for each sample with a value, and return the
# outputs by sample and the failures by sample
proc sizing::starts::batch {design samples values kind settings_of reader folder workers spiceinit} {
    set jobs {}
    foreach sample $samples {
        set name [dict get $sample name]
        if {![dict exists $values $name]} continue
        set tag "[dict get $design name]_${name}_[join $kind _]"
        lappend jobs [dict create name $tag quiet 1 corner $name \
            deck [sizing::benches::deck [lindex $kind 0] $design $sample [{*}$settings_of [dict get $values $name]]] \
            folder [file join $folder $tag] finish $reader]
    }
    lassign [sizing::runner::run_all $jobs $workers $spiceinit] failures outputs
    set result {}
    set failed {}
    foreach sample $samples {
        set name [dict get $sample name]
        set tag "[dict get $design name]_${name}_[join $kind _]"
        if {[dict exists $outputs $tag]} {
            dict set result $name [dict get $outputs $tag]
        } elseif {[dict exists $values $name]} {
            dict set failed $name [reason $failures $tag]
        }
    }
    return [list $result $failed]
}

# The rest point of each sample without leakage, as the design's run finds
# a corner's: ngspice's own point names the nodes, the supplies ramp from
# zero over the start-up's span, its last point is released into an
# operating point by the release bench, and an operating point from there
# gives AOUT, the supply current and the nodes. Returns 0 to sample to
# {aout supply_current nodeset}, or to failed with the reason.
proc sizing::starts::sample_rests {design samples folder workers spiceinit} {
    set span [dict get $sizing::evaluate::spans startup]
    set all {}
    foreach sample $samples {
        dict set all [dict get $sample name] {}
    }
    lassign [batch $design $samples $all {start names} \
        {apply {{value} {dict create nodeset ""}}} sizing::starts::read_start \
        $folder $workers $spiceinit] named failed
    lassign [batch $design $samples $named startup \
        [list apply {{span value} {dict create names [dict get $value nodeset] span $span}} $span] \
        sizing::feedback::read_startup $folder $workers $spiceinit] started more
    set failed [dict merge $failed $more]
    lassign [batch $design $samples $started release \
        {apply {{value} {sizing::feedback::release_settings [dict get $value nodeset] "a sample"}}} \
        sizing::feedback::read_sweep $folder $workers $spiceinit] released more
    set failed [dict merge $failed $more]
    set seeds {}
    dict for {name nodeset} $released {
        dict set seeds $name [dict create nodeset $nodeset]
    }
    lassign [batch $design $samples $seeds {start rest} \
        {apply {{value} {dict create nodeset [dict get $value nodeset]}}} sizing::starts::read_start \
        $folder $workers $spiceinit] rests more
    set failed [dict merge $failed $more]
    set result {}
    foreach sample $samples {
        set name [dict get $sample name]
        if {[dict exists $rests $name]} {
            set rest [dict get $rests $name]
            dict set result 0 $name [dict create aout [dict get $rest start_aout] \
                supply_current [dict get $rest start_supply] nodeset [dict get $rest nodeset] \
                ending [dict get $started $name ending]]
        } else {
            dict set result 0 $name [dict create failed [dict get $failed $name]]
        }
    }
    return $result
}

# Read a ramp's last point as a node set
proc sizing::starts::read_ramp {job output} {
    set nodeset [sizing::benches::nodeset $output]
    if {![string match "*v(aout)=*" $nodeset]} {
        error "sizing: [dict get $job name] printed no last point of AOUT"
    }
    return $nodeset
}

# The verdict of a start against the rest point: agrees, or differs with
# the figures that are past their tolerance
proc sizing::starts::verdict {figures rest_aout rest_supply} {
    variable aout_tolerance
    variable current_tolerance
    if {$rest_supply <= 0} {
        error "sizing: a rest point's supply current must be positive, not $rest_supply"
    }
    set off {}
    set aout [expr {double([dict get $figures start_aout]) - $rest_aout}]
    if {abs($aout) > $aout_tolerance} {
        lappend off [format "AOUT %+.1f mV" [expr {$aout * 1e3}]]
    }
    set supply [expr {(double([dict get $figures start_supply]) - $rest_supply) / double($rest_supply)}]
    if {abs($supply) > $current_tolerance} {
        lappend off [format "supply %+.1f %%" [expr {$supply * 100}]]
    }
    if {[llength $off] == 0} {
        return agrees
    }
    return "differs: [join $off {, }]"
}

# Run every start of a design at every corner and leakage of its run, full
# being leak to corner to figures. Returns leak to corner to start to
# figures with their verdict, or to failed with the reason.
proc sizing::starts::run {design corners full folder workers spiceinit} {
    variable starts
    variable ramps
    set corner_of {}
    foreach corner $corners {
        dict set corner_of [dict get $corner name] $corner
    }
    # First the starts that need no run before them, and the ramps
    set jobs {}
    set cases {}
    dict for {leak by_corner} $full {
        dict for {name figures} $by_corner {
            if {[dict exists $figures failed] || ![dict exists $corner_of $name]} continue
            set corner [dict get $corner_of $name]
            set tag "[dict get $design name]_${name}_[string map {" " _ + plus - minus} [sizing::feedback::leak_name $leak]]"
            lappend cases [list $leak $name $tag]
            foreach start {defaults high} {
                lappend jobs [dict create name ${tag}_$start quiet 1 corner $name \
                    deck [sizing::benches::deck start $design $corner \
                        [dict create leak $leak nodeset [nodeset $start $corner]]] \
                    folder [file join $folder ${tag}_$start] finish sizing::starts::read_start]
            }
            dict for {start span} $ramps {
                lappend jobs [dict create name ${tag}_${start}_ramp quiet 1 corner $name \
                    deck [sizing::benches::deck ramp $design $corner \
                        [dict create leak $leak span $span names [dict get $figures nodeset]]] \
                    folder [file join $folder ${tag}_${start}_ramp] finish sizing::starts::read_ramp]
            }
        }
    }
    lassign [sizing::runner::run_all $jobs $workers $spiceinit] failures outputs

    # Then the operating points from the ramps' last points
    set jobs {}
    foreach case $cases {
        lassign $case leak name tag
        foreach start [dict keys $ramps] {
            if {![dict exists $outputs ${tag}_${start}_ramp]} continue
            lappend jobs [dict create name ${tag}_$start quiet 1 corner $name \
                deck [sizing::benches::deck start $design [dict get $corner_of $name] \
                    [dict create leak $leak nodeset [dict get $outputs ${tag}_${start}_ramp]]] \
                folder [file join $folder ${tag}_$start] finish sizing::starts::read_start]
        }
    }
    lassign [sizing::runner::run_all $jobs $workers $spiceinit] more_failures more_outputs
    set outputs [dict merge $outputs $more_outputs]
    set failures [concat $failures $more_failures]

    set results {}
    foreach case $cases {
        lassign $case leak name tag
        set rest [dict get $full $leak $name]
        foreach start $starts {
            if {[dict exists $outputs ${tag}_$start]} {
                set figures [dict get $outputs ${tag}_$start]
                dict set figures verdict [verdict $figures [dict get $rest aout] [dict get $rest supply_current]]
            } else {
                set figures [dict create failed [reason $failures ${tag}_$start]]
            }
            dict set results $leak $name $start $figures
        }
    }
    return $results
}

# The count of starts that agree, and of all
proc sizing::starts::count {results} {
    set agree 0
    set all 0
    dict for {leak by_corner} $results {
        dict for {name by_start} $by_corner {
            dict for {start figures} $by_start {
                incr all
                if {[dict exists $figures verdict] && [dict get $figures verdict] eq "agrees"} {
                    incr agree
                }
            }
        }
    }
    return [list $agree $all]
}

# The table of starts of a set of results against their rest points
proc sizing::starts::table {results rests} {
    variable starts
    set rows {}
    dict for {leak by_corner} $rests {
        dict for {name rest} $by_corner {
            if {[dict exists $rest failed]} {
                set row [list $name [sizing::feedback::leak_name $leak] "failed: [dict get $rest failed]"]
                foreach start $starts {
                    lappend row ""
                }
                lappend rows $row
                continue
            }
            set row [list $name [sizing::feedback::leak_name $leak] \
                [format "%.3f V, %.1f uA" [dict get $rest aout] [dict get $rest supply_current]]]
            foreach start $starts {
                set figures [dict get $results $leak $name $start]
                if {[dict exists $figures failed]} {
                    lappend row "failed: [dict get $figures failed]"
                } else {
                    lappend row [format "%.3f V, %.1f uA, %s; %s" [dict get $figures start_aout] \
                        [dict get $figures start_supply] [dict get $figures method] [dict get $figures verdict]]
                }
            }
            lappend rows $row
        }
    }
    set header [list Corner Leakage {Rest point: AOUT, supply}]
    foreach start $starts {
        lappend header "From [label $start]"
    }
    return [sizing::report::table $header $rows]
}

# The report's section of the starts at the corners and, where given, of
# the mismatch samples. A corner or sample without a rest point counts its
# starts as not agreeing.
proc sizing::starts::section {results full {sample_results {}} {sample_rests {}}} {
    variable starts
    variable aout_tolerance
    variable current_tolerance
    variable first_seed
    set counts {}
    foreach {these rests} [list $results $full $sample_results $sample_rests] {
        lassign [count $these] agree all
        dict for {leak by_corner} $rests {
            dict for {name rest} $by_corner {
                if {[dict exists $rest failed]} {
                    incr all [llength $starts]
                }
            }
        }
        lappend counts $agree $all
    }
    lassign $counts agree all sample_agree sample_all
    set samples_text "The mismatch samples are not run here."
    if {[dict size $sample_rests] > 0} {
        set count [dict size [dict get $sample_rests 0]]
        set samples_text "The same starts over $count mismatch samples at tt without leakage, with the kit's mismatch models and ngspice's seeds $first_seed to [expr {$first_seed + $count - 1}]. Each sample's rest point is found as a corner's is: ngspice's own point names the nodes, the supplies ramp from zero over the start-up bench's span, and its last point is released into an operating point. $sample_agree of $sample_all starts agree.\n\n[table $sample_results $sample_rests]"
    }
    return "### One operating point from every start

signoff's benches take the operating point that ngspice finds, so the study takes it from four starts with no help from the study's own point: ngspice's defaults, a node set of AOUT and N2 at VDD, and the last point of the supplies and IBIAS ramped from zero over 10 us and over 10 ms, each released into an operating point. Each is judged against the rest point of the design's run, which the start-up from zero supplies reaches: AOUT within [expr {$aout_tolerance * 1e3}] mV and the supply current of VDD and VREF within [expr {$current_tolerance * 100}] %. The supply current stands for the design currents: a point with the bias off draws a fifth of it. Each cell also names how ngspice found the point: Newton alone, gmin or source stepping, or the pseudo-transient that it falls back on when those fail, whose last point is no DC solution where a slow node had not settled. At the corners and crossings $agree of $all starts agree.

[table $results $full]

$samples_text"
}

# The verdicts of one corner's starts in a report's section of the starts,
# as leakage and the verdict of each start, row by row
proc sizing::starts::verdicts {text corner} {
    variable starts
    if {![regexp {### One operating point from every start\n(.*?)(\n###|\n## |$)} $text -> section]} {
        error "sizing: the report has no section of the starts"
    }
    set result {}
    foreach line [split $section \n] {
        if {[string first "| $corner | " $line] != 0} continue
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[llength $cells] != 3 + [llength $starts]} {
            error "sizing: a row of the starts at $corner has [llength $cells] cells, not [expr {3 + [llength $starts]}]"
        }
        set row [list [lindex $cells 1]]
        foreach cell [lrange $cells 3 end] {
            if {[regexp {^failed} $cell]} {
                lappend row failed
            } elseif {[regexp {; (agrees|differs: .*)$} $cell -> verdict]} {
                lappend row [expr {$verdict eq "agrees" ? "agrees" : "differs"}]
            } else {
                error "sizing: a start at $corner reads '$cell'"
            }
        }
        lappend result $row
    }
    if {[llength $result] == 0} {
        error "sizing: the section of the starts has no row of $corner"
    }
    return $result
}
