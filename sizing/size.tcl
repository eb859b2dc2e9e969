# Sizing report of the preamplifier

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach library {reference corners runner sweep tables folded report core benches evaluate targets study feedback settle} {
    source [file join $here lib $library.tcl]
}
namespace import sizing::report::number

# Arguments: the report to write, then the folder of the sweeps
set output [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build sizing sizing.md]}]
set folder [file normalize [expr {$argc > 1 ? [lindex $argv 1] : [file join $root build sizing]}]]
set limits [file join $root signoff csa.limits.toml]

# Starting sizes of the architecture, widths and lengths in um
set plan {
    M1 {type sg13_lv_pmos l 0.5 w 300 id 51e-6 fingers 30 role {input FET}}
    M2 {type sg13_lv_nmos l 3 w 33 id 70e-6 fingers 11 role {bias source}}
    M3 {type sg13_lv_nmos l 2 w 10 id 19e-6 fingers 1 role {folded cascode}}
    M4 {type sg13_lv_pmos l 1 w 40 id 19e-6 fingers 4 role {load cascode}}
    M5 {type sg13_lv_pmos l 1 w 30 id 19e-6 fingers 3 role {load source}}
}
set feedback 0.2e-12
set wiring 30e-15
set rest {n2 0.3 aout 0.6 n1_below_vdd 0.3}

# Parameters of the reference
set reference {
    cd 10e-12 cf 0.2e-12 collection 0.99 a0 1e4 r0 5e6 loads {0.1e-12 0.5e-12}
    l 0.6e-6 l0 0.15e-6 vds 0.8 id 100e-6 n 1.85 kp 145e-6
    stated {gain 4950 bound_0.1e-12 6.62e7 bound_0.5e-12 2.81e7 rd 48e3 gm 2.16e-3}
}
set own_temp 27
set own_l 0.5e-6

# Path from the project's root where it lies inside
proc relative {path} {
    set path [file normalize $path]
    set prefix "$::root/"
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}

# A resistance in kOhm or MOhm
proc ohms {value} {
    if {$value >= 1e6} {
        return "[number [expr {$value / 1e6}]] MOhm"
    }
    return "[number [expr {$value / 1e3}]] kOhm"
}

# A target's limit as text, such as ">= 50 mV"
proc limit_text {verdict} {
    return "[expr {[dict get $verdict sense] eq "min" ? ">=" : "<="}] [dict get $verdict limit] [dict get $verdict unit]"
}

# The columns that the tables of a core and of the whole design share for
# one corner: supply current, least margin, A0, efficiency, rise time, ENC
proc corner_columns {corner figures} {
    set margins [dict get $figures margins]
    set least [sizing::report::worst $margins min]
    return [list $corner [format %.1f [dict get $figures supply_current]] \
        "[format %.0f [dict get $margins $least]] ($least)" \
        [format %.0f [sizing::targets::value gain $figures]] \
        [format %.2f [dict get $figures pulse efficiency]] \
        [format %.1f [dict get $figures pulse rise_time]] \
        [format %.0f [dict get $figures enc]]]
}

sizing::runner::script {
    file delete $output

    # Reference's numbers from its own parameters
    puts "reference numbers"
    dict with reference {
        set gain [sizing::reference::gain_for_efficiency $collection $cd $cf]
        set rows [list [list "open-loop gain for 99 % collection" 4950 [format %.0f $gain] \
            "CD 10 pF, Cf 0.2 pF (the text rounds to 4950)"]]
        puts [format "  A = %.1f" $gain]
        foreach load $loads {
            set bound [sizing::reference::hurwitz_bound $a0 $r0 $load $cd $cf]
            puts [format "  s_m > %.4g rad/s at CL %g pF" $bound [expr {$load * 1e12}]]
            lappend rows [list "Hurwitz bound on s_m, CL [number [expr {$load * 1e12}]] pF" \
                [dict get $stated bound_$load] [number $bound 4] \
                "Cf 0.2 pF, CD 10 pF, A0 1e4, r0 5 MOhm, mu0 A0 < 2 r0 (CL + mu0 CD) s_m"]
        }
        set rd [sizing::reference::drain_resistance $l $l0 $vds $id]
        set rd_own [sizing::reference::drain_resistance $own_l $l0 $vds $id]
        lappend rows [list "drain resistance rd" "48 kOhm" "[ohms $rd] at L 0.6 um, [ohms $rd_own] at L 0.5 um" \
            "lambda = 0.15e-6 / L, VDS 0.8 V, ID 100 uA; compared only"]
        set ut_own [sizing::reference::thermal_voltage $own_temp]
        set gm_own [sizing::reference::weak_gm $id $n $ut_own]
        set ut_stated [expr {$id / ($n * [dict get $stated gm])}]
        lappend rows [list "weak-inversion gm" "2.16 mS" \
            [format "%.3g mS at kT/q %.2f mV (27 C)" [expr {$gm_own * 1e3}] [expr {$ut_own * 1e3}]] \
            [format "n 1.85, ID 100 uA; 2.16 mS needs kT/q %.2f mV; compared only" [expr {$ut_stated * 1e3}]]]
        puts [format "  rd = %.4g Ohm at L 0.6 um, %.4g Ohm at L 0.5 um" $rd $rd_own]
        puts [format "  gm = %.4g S at kT/q %.5f V" $gm_own $ut_own]
    }
    set reference_table [sizing::report::table {Figure Reference {This script} Parameters} $rows]

    # Starting sizes at every corner
    set corners [sizing::corners::read $limits]
    set device_rows {}
    dict for {name device} $plan {
        dict with device {
            lappend device_rows [list $name $role [sizing::sweep::short $type] $fingers \
                [number $w] [number $l] [number [expr {$id * 1e6}]]]
        }
    }
    set corner_rows {}
    set pole_rows {}
    foreach figure {gm1 gain margin} {
        set worst_of($figure) {}
    }
    foreach corner $corners {
        set name [dict get $corner name]
        set vdd [dict get $corner vdd]
        set nodes [dict create vdd $vdd vref $vdd n2 [dict get $rest n2] \
            aout [dict get $rest aout] n1 [expr {$vdd - [dict get $rest n1_below_vdd]}]]
        set points [sizing::folded::lookup $folder $name $plan $nodes]
        set figures [sizing::folded::figures $points $wiring]
        dict with figures {}

        # The reference's equations with the same currents and lengths
        set ut [sizing::reference::thermal_voltage [dict get $corner temp]]
        set voltages [sizing::folded::drain_voltages $nodes]
        set reference_r {}
        foreach device {M1 M2 M3} {
            dict set reference_r $device [sizing::reference::drain_resistance \
                [expr {[dict get $plan $device l] * 1e-6}] [dict get $reference l0] \
                [dict get $voltages $device] [dict get $plan $device id]]
        }
        set reference_gm1 [sizing::reference::weak_gm [dict get $plan M1 id] [dict get $reference n] $ut]
        set reference_gm3 [sizing::reference::strong_gm [dict get $reference kp] \
            [expr {[dict get $plan M3 w] / [dict get $plan M3 l]}] [dict get $plan M3 id]]
        set node_r [sizing::folded::parallel [dict get $reference_r M1] [dict get $reference_r M2]]
        set reference_gain [expr {$reference_gm1 * ($reference_gm3 * [dict get $reference_r M3] * $node_r
            + [dict get $reference_r M3] + $node_r)}]

        # Hurwitz bounds at CD 0 and 5 pF, each with the drains alone and with 0.5 pF more
        set bounds {}
        foreach cd {0 5e-12} {
            foreach cl {0 0.5e-12} {
                lappend bounds [sizing::reference::hurwitz_bound $gain $r0 \
                    [expr {$cl + $drains}] [expr {$cd + $input}] $feedback]
            }
        }
        set highest [tcl::mathfunc::max {*}$bounds]
        dict set worst_of(gm1) $name $gm1
        dict set worst_of(gain) $name $gain
        dict set worst_of(margin) $name [expr {$pole / $highest}]
        set efficiency [sizing::reference::efficiency $gain [expr {5e-12 + $input}] $feedback]

        lappend corner_rows [list $name \
            [number [expr {$gm1 * 1e3}]] [number [expr {$reference_gm1 * 1e3}]] \
            [number [expr {$rd1 / 1e3}]] [number [expr {[dict get $reference_r M1] / 1e3}]] \
            [number [expr {$down / 1e6}]] [number [expr {$up / 1e6}]] \
            [format %.0f $gain] [format %.0f $reference_gain] [format %.2f [expr {$efficiency * 100}]]]
        set row [list $name [number [expr {$input * 1e12}]] [number [expr {$node * 1e15}]] \
            [number [expr {$drains * 1e15}]] [number $pole]]
        foreach bound $bounds {
            lappend row [number $bound]
        }
        lappend pole_rows $row
        puts [format "%-8s gm1 %.3g mS, A0 %.0f, s_m %.3g rad/s, highest bound %.3g rad/s" \
            $name [expr {$gm1 * 1e3}] $gain $pole $highest]
    }
    set worst_gm1 [sizing::report::worst $worst_of(gm1) min]
    set worst_gain [sizing::report::worst $worst_of(gain) min]
    set worst_margin [sizing::report::worst $worst_of(margin) min]
    puts "worst corners: gm1 $worst_gm1, gain $worst_gain, s_m over its bound $worst_margin"

    # The core: two alternatives, each with its choices searched, then every bench at every corner
    set workers [sizing::runner::workers]
    set spiceinit [file join $root build spiceinit]
    set runs [file join $folder core]
    set all_corners [concat $corners [sizing::corners::crossings]]
    set locked_names [sizing::study::names $corners]
    set studied {}
    foreach alternative [dict keys $sizing::study::alternatives] {
        puts "sizing the $alternative core at [llength $all_corners] corners with $workers workers"
        set choices [dict create compensation 0.2e-12 vcp_width 2.75]
        lassign [sizing::study::search_compensation $alternative $folder $all_corners \
            [file join $runs $alternative] $workers $spiceinit $choices] compensation compensation_record
        dict set choices compensation $compensation
        lassign [sizing::study::search_vcp $alternative $folder $all_corners \
            [file join $runs $alternative] $workers $spiceinit $choices] vcp_width vcp_record
        dict set choices vcp_width $vcp_width
        set design [sizing::study::design $alternative $folder $locked_names $choices]
        set results [sizing::evaluate::run $design $all_corners \
            [file join $runs $alternative full] $workers $spiceinit]
        set verdicts [sizing::targets::check $results]
        puts "  $alternative meets [sizing::targets::met $verdicts] of [llength [sizing::targets::names]] targets"
        dict set studied $alternative [dict create design $design results $results verdicts $verdicts \
            compensation_record $compensation_record vcp_record $vcp_record choices $choices]
    }

    # Choose the alternative that meets more targets, the regulated cascode on a tie
    set chosen regulated
    if {[sizing::targets::met [dict get $studied long_cascode verdicts]]
            > [sizing::targets::met [dict get $studied regulated verdicts]]} {
        set chosen long_cascode
    }
    set design [dict get $studied $chosen design]
    set results [dict get $studied $chosen results]
    puts "chose the $chosen core"

    # Fault predictions at the seven corners
    set fault_results {}
    foreach alternative [dict keys $studied] {
        set faulted [sizing::study::faults [dict get $studied $alternative design]]
        set kinds [dict create bias_mirror_cut {cf pulse noise} cascode_length {cf pulse}]
        dict for {fault kinds_of_fault} $kinds {
            if {$fault eq "bias_mirror_cut" && $alternative ne $chosen} continue
            puts "  predicting the fault $fault of $alternative"
            dict set fault_results $alternative $fault [sizing::evaluate::run [dict get $faulted $fault] \
                $corners [file join $runs $alternative $fault] $workers $spiceinit $kinds_of_fault]
        }
    }

    # The DC feedback: each candidate with the chosen core at four corners
    # and three leakages, then the best at every corner and crossing
    set study_names {tt ss_cold ff_hot ff_hot_high}
    set study_corners {}
    foreach corner $all_corners {
        if {[dict get $corner name] in $study_names} {
            lappend study_corners $corner
        }
    }
    set leaks {0 1e-9 -1e-9}
    set core_figures {}
    set core_seeds {}
    dict for {corner figures} $results {
        dict set core_figures $corner [dict create enc [dict get $figures enc] \
            efficiency [dict get $figures pulse efficiency]]
        dict set core_seeds $corner [dict get $figures nodeset]
    }
    set feedback_results {}
    set feedback_verdicts {}
    foreach candidate [dict keys $sizing::feedback::candidates] {
        puts "studying the DC feedback $candidate at [llength $study_corners] corners"
        dict set feedback_results $candidate [sizing::feedback::evaluate $design $candidate \
            $study_corners $leaks [file join $runs feedback study] $workers $spiceinit $core_seeds]
        dict set feedback_verdicts $candidate [sizing::feedback::demands \
            [dict get $feedback_results $candidate] $core_figures]
        puts "  $candidate meets [sizing::feedback::met [dict get $feedback_verdicts $candidate]] of 6 demands"
    }
    set chosen_feedback [sizing::feedback::choose $feedback_verdicts]
    puts "chose the DC feedback $chosen_feedback; running it at [llength $all_corners] corners"
    set full_feedback [sizing::feedback::evaluate $design $chosen_feedback $all_corners $leaks \
        [file join $runs feedback full] $workers $spiceinit $core_seeds]
    set full_verdicts [sizing::feedback::demands $full_feedback $core_figures]

    # The whole design's targets with the chosen feedback in place
    # Each corner starts from the rest point that the feedback's study found,
    # because Newton from nothing found railed points of the feedback
    set with_feedback [sizing::feedback::with $design $chosen_feedback]
    set rest_seeds {}
    dict for {corner figures} [dict get $full_feedback 0] {
        if {[dict exists $figures nodeset]} {
            dict set rest_seeds $corner [dict get $figures nodeset]
        }
    }
    # One corner at a time, so that a corner without a rest point is kept
    # with its reason and the others are still evaluated
    set feedback_targets {}
    set target_failures {}
    foreach corner $all_corners {
        set name [dict get $corner name]
        if {![dict exists $rest_seeds $name]} {
            dict set target_failures $name "the study found no rest point"
            continue
        }
        if {[catch {sizing::evaluate::run $with_feedback [list $corner] [file join $runs feedback targets] \
                $workers $spiceinit {loop cf pulse noise psrr vref} {} 0 $rest_seeds} figures]} {
            puts "  the targets with the feedback at $name: $figures"
            dict set target_failures $name [lindex [split $figures \n] 0]
            continue
        }
        dict set feedback_targets $name [dict get $figures $name]
    }
    # A target counts as met only where every corner was evaluated
    set rows {}
    set design_rows {}
    set met_count 0
    if {[dict size $feedback_targets] > 0} {
        set target_verdicts [sizing::targets::check $feedback_targets]
        foreach name [sizing::targets::names] {
            set verdict [dict get $target_verdicts $name]
            set met [expr {[dict get $verdict met] && [dict size $target_failures] == 0}]
            set worst "[number [dict get $verdict value] 4] at [dict get $verdict corner]"
            if {[dict size $target_failures] > 0} {
                append worst ", and not evaluated at [join [dict keys $target_failures] {, }]"
            }
            incr met_count $met
            lappend rows [list $name [limit_text $verdict] $worst [expr {$met ? "met" : "unmet"}]]
        }
        dict for {corner figures} $feedback_targets {
            lappend design_rows [concat [corner_columns $corner $figures] \
                [list [format %.0f [dict get $figures enc_feedback]] \
                [format %.1f [dict get $figures psrr rejection]] \
                [format %.1f [sizing::targets::value phase_margin $figures]]]]
        }
    }
    dict for {corner reason} $target_failures {
        lappend design_rows [list $corner "failed: $reason" "" "" "" "" "" "" "" ""]
    }
    set feedback_target_table [sizing::report::table {Target Limit {Worst figure} Verdict} $rows]
    set feedback_design_table [sizing::report::table {Corner {Supply (uA)} {Least margin (mV)} A0 {Efficiency (%)} {Rise time (ns)} {ENC (e)} {ENC of the feedback alone (e)} {Rejection (dB)} {Least phase margin (deg)}} $design_rows]
    set failed_text ""
    if {[dict size $target_failures] > 0} {
        set failed_text " At [join [dict keys $target_failures] {, }] the design could not be evaluated, so no target counts as met there."
    }
    set feedback_target_text "With $chosen_feedback in place of the analysis-only servo, at no leakage, the design meets $met_count of the [llength [sizing::targets::names]] targets at every corner and crossing.$failed_text The ENC and the efficiency include the feedback, so nothing is added for it, and each corner starts from the rest point of the feedback's study."

    # Tables of the core
    set target_rows {}
    foreach name [sizing::targets::names] {
        set verdict [dict get $studied regulated verdicts $name]
        set row [list $name [limit_text $verdict]]
        foreach alternative [dict keys $studied] {
            set verdict [dict get $studied $alternative verdicts $name]
            lappend row "[number [dict get $verdict value] 4] at [dict get $verdict corner], [expr {[dict get $verdict met] ? "met" : "unmet"}]"
        }
        lappend target_rows $row
    }
    set comparison_table [sizing::report::table [list Target Limit {Short M3, regulated cascode} {Long M3, compensation}] $target_rows]

    set size_rows {}
    foreach device [dict get $design devices] {
        if {[dict get $device kind] eq "mos"} {
            lappend size_rows [list [dict get $device name] [dict get $device role] \
                [sizing::sweep::short [dict get $device type]] [number [sizing::core::drawn_width [dict get $device w] [dict get $device ng]] 5] \
                [number [dict get $device l]] [dict get $device ng]]
        } else {
            lappend size_rows [list [dict get $device name] [dict get $device role] cap_cmim \
                "[number [expr {[dict get $device c] * 1e15}] 3] fF" "" ""]
        }
    }
    set sizes_table [sizing::report::table {Device Role Type {W (um)} {L (um)} Fingers} $size_rows]

    set core_rows {}
    set loop_rows {}
    set vref_rows {}
    dict for {corner figures} $results {
        lappend core_rows [concat [corner_columns $corner $figures] \
            [list [format %.0f [sizing::targets::value enc $figures]] \
            [format %.1f [dict get $figures psrr rejection]]]]
        set row [list $corner]
        foreach load $sizing::benches::loads {
            lappend row [format %.1f [dict get $figures loop $load phase_margin]]
        }
        lappend row [number [expr {[dict get $figures loop {0 0} crossover] / 1e6}] 3]
        lappend loop_rows $row
        lappend vref_rows [list $corner [format %.1f [dict get $figures vref vref]] \
            [format %.2f [dict get $figures vref 0]]]
    }
    set core_table [sizing::report::table {Corner {Supply (uA)} {Least margin (mV)} A0 {Efficiency (%)} {Rise time (ns)} {ENC, devices (e)} {ENC with feedback (e)} {Rejection (dB)}} $core_rows]
    set loop_table [sizing::report::table {Corner {CD 0, CL 0} {CD 0, CL 0.5 pF} {CD 5 pF, CL 0} {CD 5 pF, CL 0.5 pF} {Crossover at CD 0, CL 0 (MHz)}} $loop_rows]
    set vref_table [sizing::report::table {Corner {CD returned to VREF (nV/rtHz)} {CD returned to VSS (nV/rtHz)}} $vref_rows]

    set search_rows {}
    foreach alternative [dict keys $studied] {
        set text {}
        foreach {capacitance margin} [dict get $studied $alternative compensation_record] {
            lappend text "[number [expr {$capacitance * 1e15}]] fF: [format %.1f $margin] deg"
        }
        set widths {}
        foreach {width margin} [dict get $studied $alternative vcp_record] {
            lappend widths "$width um: [format %.0f $margin] mV"
        }
        lappend search_rows [list $alternative [join $text {, }] [join $widths {, }] \
            "[number [expr {[dict get $studied $alternative choices compensation] * 1e15}]] fF, [dict get $studied $alternative choices vcp_width] um"]
    }
    set search_table [sizing::report::table {Alternative {Compensation: least phase margin at CD 0, CL 0} {VCP diode: least margin of M4 and M5} Chosen} $search_rows]

    # Fault predictions against the locked limits
    set fault_rows {}
    set fault_rules {
        bias_mirror_cut enc max 400 bias_mirror_cut rise_time max 60 cascode_length efficiency min 97
    }
    dict for {alternative faults} $fault_results {
        foreach {fault row sense limit} $fault_rules {
            if {![dict exists $faults $fault]} continue
            set values {}
            dict for {corner figures} [dict get $faults $fault] {
                switch -- $row {
                    enc {dict set values $corner [sizing::targets::value enc $figures]}
                    rise_time {dict set values $corner [dict get $figures pulse rise_time]}
                    efficiency {dict set values $corner [dict get $figures pulse efficiency]}
                }
            }
            set corner [sizing::report::worst $values $sense]
            set value [dict get $values $corner]
            set caught [expr {$sense eq "min" ? $value < $limit : $value > $limit}]
            set least_value [tcl::mathfunc::min {*}[dict values $values]]
            set most_value [tcl::mathfunc::max {*}[dict values $values]]
            lappend fault_rows [list $alternative $fault spec:$row \
                "[number $least_value 4] to [number $most_value 4]" \
                "[expr {$sense eq "min" ? ">=" : "<="}] $limit" \
                [expr {$caught ? "caught at $corner" : "not caught"}]]
        }
    }
    set fault_table [sizing::report::table {Alternative Fault Row {Predicted figure over the seven corners} {Locked limit} Verdict} $fault_rows]

    # Tables of the DC feedback
    set demand_names {rest leakage noise deficit slow_loop startup}
    set candidate_rows {}
    foreach candidate [dict keys $feedback_verdicts] {
        set row [list $candidate [format %.0f [sizing::feedback::integrator_area $candidate]]]
        foreach demand $demand_names {
            set verdict [dict get $feedback_verdicts $candidate $demand]
            lappend row "[expr {[dict get $verdict met] ? "met" : "unmet"}]: [dict get $verdict text]"
        }
        lappend candidate_rows $row
    }
    set candidate_table [sizing::report::table {Candidate {Capacitors (um2)} {Rest point, 50 mV margin} {1 nA both ways: margin, efficiency, rise time} {Own noise <= 100 e} {Ballistic deficit <= 0.3 %} {Undershoot <= 5 %} {Start-up}} $candidate_rows]
    set chosen_rows {}
    foreach demand $demand_names {
        set verdict [dict get $full_verdicts $demand]
        lappend chosen_rows [list $demand [expr {[dict get $verdict met] ? "met" : "unmet"}] [dict get $verdict text]]
    }
    set chosen_feedback_table [sizing::report::table {Demand Verdict {Worst case}} $chosen_rows]
    set corner_feedback_rows {}
    dict for {leak leak_results} $full_feedback {
        dict for {corner figures} $leak_results {
            if {[dict exists $figures failed]} {
                lappend corner_feedback_rows [list $corner [sizing::feedback::leak_name $leak] "failed: [dict get $figures failed]" "" "" "" "" "" "" "" ""]
                continue
            }
            set margins [dict get $figures margins]
            set least [sizing::report::worst $margins min]
            set noise [format %.0f [dict get $figures enc_feedback]]
            set startup ""
            if {$leak == 0} {
                if {[dict exists $figures startup failed]} {
                    set startup failed
                } else {
                    set startup "[format %.3g [dict get $figures startup held_at]] s, [format %.1f [expr {([dict get $figures startup ending] - [dict get $figures aout]) * 1e3}]] mV"
                }
            }
            lappend corner_feedback_rows [list $corner [sizing::feedback::leak_name $leak] \
                [format %.3f [dict get $figures aout]] "[format %.0f [dict get $margins $least]] ($least)" \
                [format %.2f [dict get $figures pulse efficiency]] [format %.1f [dict get $figures pulse rise_time]] \
                [format %.3f [sizing::feedback::deficit $figures [dict get $core_figures $corner efficiency]]] [format %.2f [dict get $figures deficit deficit]] \
                "[format %.2f [dict get $figures settle undershoot]] at [format %.2f [dict get $figures settle excursion_at]]" \
                $noise $startup]
        }
    }
    set corner_feedback_table [sizing::report::table {Corner Leakage {AOUT (V)} {Least margin (mV)} {Efficiency (%)} {Rise time (ns)} {Deficit (%)} {Tail fit (%)} {Undershoot (%) at its fraction of the span} {Own noise (e)} {Start-up: held from, end less rest}} $corner_feedback_rows]
    # Each candidate's transistor currents below 1 nA at ff_hot, from the study
    set current_rows {}
    dict for {candidate candidate_results} $feedback_results {
        if {![dict exists $candidate_results 0 ff_hot currents]} {
            lappend current_rows [list $candidate "no operating point at ff_hot" ""]
            continue
        }
        set below 0
        dict for {name current} [dict get $candidate_results 0 ff_hot currents] {
            if {$current < 1e-9} {
                lappend current_rows [list $candidate $name [format %.3g [expr {$current * 1e12}]]]
                incr below
            }
        }
        if {$below == 0} {
            lappend current_rows [list $candidate "none below 1 nA" ""]
        }
    }
    set current_table [sizing::report::table {Candidate Device {Current at ff_hot (pA)}} $current_rows]

    # Unmet targets of the chosen core, with their best figure
    set unmet_lines {}
    dict for {name verdict} [dict get $studied $chosen verdicts] {
        if {[dict get $verdict met]} continue
        lappend unmet_lines "- $name: [number [dict get $verdict value] 4] [dict get $verdict unit] at [dict get $verdict corner] against [dict get $verdict limit]. [sizing::study::reason $name]"
    }
    if {[llength $unmet_lines] == 0} {
        set unmet_text "The chosen core meets every target of this part at every corner and crossing."
    } else {
        set unmet_text "These targets are not met by the chosen core. Each is printed with its worst figure, and no target was eased.\n\n[join $unmet_lines \n]"
    }

    # Bounds of the primitives' gm/ID rows, from the sizes
    set compensation [dict get $studied $chosen choices compensation]
    set input_design [dict get $design currents input]
    set sink_design [dict get $design currents sink]
    set input_bound [expr {[sizing::core::rise_gm 60e-9 0.5e-12 $compensation 0.9e-12] / $input_design}]
    set m2_gm_id {}
    foreach corner $locked_names {
        set point [sizing::table::at_density [sizing::table::get $folder sg13_lv_nmos 2 $corner] 0.3 \
            [dict get $design rules m2_density]]
        dict set m2_gm_id $corner [expr {[dict get $point gm] / [dict get $point id]}]
    }
    set bias_corner [sizing::report::worst $m2_gm_id max]
    set bias_bound [expr {1.2 * [dict get $m2_gm_id $bias_corner]}]
    set bound_table [sizing::report::table {Row Bound {Diode current} Derivation} [list \
        [list input_gm_id "at least [format %.1f $input_bound] 1/V" \
            "[format %.2f [expr {$input_design * 80.0 / 300.0 * 1e6}]] uA in 80 um" \
            "the gm1 that the reference's equation gives for the locked 60 ns at CD 5 pF, over M1's design current"] \
        [list bias_gm_id "at most [format %.1f $bias_bound] 1/V" \
            "[format %.2f [expr {$sink_design * 1e6}]] uA in 11 fingers" \
            "M2's gm/ID at its density in the tables at $bias_corner, the highest of the seven corners, with 20 % more for the noise that M2 may add"]]]

    # The sizes file that the netlist and the layout read
    # The committed report goes with the committed sizes file
    set committed [expr {[file normalize $output] eq [file join $root doc sizing.md]}]
    set sizes_path [file join [file dirname $output] sizes.spice]
    if {$committed} {
        set sizes_path [file join $root blocks csa sizes.spice]
    }
    sizing::core::write_sizes $with_feedback $sizes_path "tclsh sizing/size.tcl"

    # Name the command and commit that made the report
    set commit unknown
    if {![catch {exec git -C $root rev-parse --short HEAD} hash]} {
        set commit $hash
        # The report and the sizes file are this command's own output
        set generated [list ":!$output" ":!$sizes_path"]
        if {![catch {exec git -C $root status --porcelain --untracked-files=no -- . {*}$generated} changes]
                && $changes ne ""} {
            append commit " with uncommitted changes"
        }
    }
    set command [list tclsh sizing/size.tcl [relative $output] [relative $folder]]
    if {$committed} {
        set command "make sizing-doc"
    }

    set text [subst {# Sizing

This page is generated by `sizing/size.tcl`. It was written by `$command` at commit $commit, from the device tables of `tclsh sizing/sweep_devices.tcl`. Edit the script, not this page.

## The reference's numbers

The script first evaluates the equations of Ikeda, "Electronics for Particle Measurement", sections 7.1, 7.2 and 7.4, with the reference's own parameters. The script's own kT/q is taken at 27 C, and its own length is that of the input FET, 0.5 um.

$reference_table

## Device tables

Each table holds one sg13_lv_nmos or sg13_lv_pmos of [set sizing::sweep::width] um width and one finger at one corner, with source and bulk joined. The gate voltage is swept from 0 to [set sizing::sweep::vmax] V in steps of [expr {int($sizing::sweep::vstep * 1000)}] mV, and the drain voltage from [set sizing::sweep::dstart] V to [set sizing::sweep::vmax] V in steps of [expr {int($sizing::sweep::dstep * 1000)}] mV, both as magnitudes for the pMOS. Each point holds the model's drain current, gm, gmb, gds, threshold, VDSsat, intrinsic and overlap gate capacitances, junction capacitances, and the drain current's thermal (sid) and 1/f (sfl, at 1 Hz) noise densities. The drain noise of `.noise` agrees with sid + sfl / f up to 10 MHz, and above about 100 MHz the model's induced gate noise adds to it. There is a table for each length of [join $sizing::sweep::lengths {, }] um at each of the [llength $corners] corners of the locked limits. The tables lie in `build/sizing/tables/`, and `sizing/lib/tables.tcl` reads them (for example the width that carries a current at a given gm/ID).

## The starting sizes at every corner

The plan's starting sizes are given below. Where the plan leaves a width or length open (M3's width, and M4 and M5), the script takes the values shown. The node voltages are assumed at N2 [dict get $rest n2] V, AOUT [dict get $rest aout] V and the load's middle node [dict get $rest n1_below_vdd] V below VDD, with VREF and VDD at the corner's supply. M3 and M4 are looked up with their source on the bulk, so their body effect on the threshold is left out here.

[sizing::report::table {Device Role Type Fingers {W (um)} {L (um)} {ID (uA)}} $device_rows]

gm1 and rd1 come from the tables and, beside them, from the reference's equations (weak-inversion gm with n 1.85 and the corner's kT/q, and rd with L0 0.15 um). A0 is gm1 times the output resistance, the folded side (gm3 + gmb3) r3 (r1 || r2) + r3 + (r1 || r2) in parallel with the load (gm4 + gmb4) r4 r5 + r4 + r5. The reference's A0 takes the folded side alone with its own equations and kp 145 uA/V2 for M3. The efficiency is Cf (1 + A0) / (CD + Cin + Cf (1 + A0)) at CD 5 pF and Cf 0.2 pF.

[sizing::report::table {Corner {gm1 (mS)} {gm1, reference (mS)} {rd1 (kOhm)} {rd1, reference (kOhm)} {folded side (MOhm)} {load (MOhm)} A0 {A0, reference} {efficiency (%)}} $corner_rows]

Cin is M1's gate capacitance with its overlaps. C_N2 is the capacitance at N2 with 30 fF of wiring, and s_m = (gm3 + gmb3) / C_N2. The Hurwitz bound is the least s_m that mu0 A0 < 2 r0 (CL + mu0 (CD + Cin)) allows, with the drains of M3 and M4 at AOUT added to CL. CL 0 holds the drains alone.

[sizing::report::table {Corner {Cin (pF)} {C_N2 (fF)} {drains at AOUT (fF)} {s_m (rad/s)} {bound, CD 0, CL 0} {bound, CD 0, CL 0.5 pF} {bound, CD 5 pF, CL 0} {bound, CD 5 pF, CL 0.5 pF}} $pole_rows]

The least gm1 is at $worst_gm1, the least A0 at $worst_gain, and s_m lies closest to its highest bound at $worst_margin.

## The sized core

The starting sizes miss the gain, so the script sizes two alternatives from the tables and simulates each at the seven corners and at six crossings: mos_ss at -20 C and mos_ff at 85 C, each at 1.08 V and 1.32 V, mos_ff at 85 C with cap_wcs and res_wcs, and mos_ss at -20 C with cap_bcs and res_bcs. Both alternatives keep M1 at 300 um by 0.5 um and M2 at 11 fingers, and both share a bias network: IBIAS into a cascoded nMOS reference, a cascoded leg into the pMOS diode of VH, a leg into the pMOS diode of VCP, and RC filters on the gates of M2 (VL) and of M5 and the booster load (VH). The filters' pass devices are driven from VLC and VDD, so that neither filtered node has capacitance to the other supply. CD is returned to VREF, and 30 fF is added at N2.

The regulated cascode drives M3's gate from a one-transistor booster (M6, loaded by M7) that senses N2, so M3 can be short. The long cascode keeps M3 at 2 um on its own VCN bias, with five load units against four. In both, M1's current comes from the reference's t_r = 2.2 (CL + Cf + Cc + drains) / (mu0 gm1) for 45 ns at ss_hot, and M2 and M3 are as dense as their VDSsat allows with 80 mV to spare. The compensation capacitor Cc at AOUT is the least from a list that gives 60 deg at CD 0 and CL 0 at every corner, and the VCP diode's width is the one that gives M4 and M5 the largest least margin.

AOUT's rest point is set at [dict get $design rest] V by an analysis-only servo from AOUT into AIN that never enters the block's netlist. The servo and a pin of AIN act only below about 10 Hz, under the frequencies that the benches weigh (see `sizing/benches/fixture.inc`). The pulse therefore shows no discharge of Cf, and 0.3 % of ballistic deficit is set aside for the DC feedback. The ENC adds 100 e- in quadrature for the DC feedback.

[sizing::report::table {Alternative Searched} [list [list regulated [dict get $sizing::study::alternatives regulated title]] [list long_cascode [dict get $sizing::study::alternatives long_cascode title]]]]

$search_table

Every target of the plan's sizing table that this part covers, at the worst corner or crossing of each alternative:

$comparison_table

The $chosen core is chosen because it meets [sizing::targets::met [dict get $studied $chosen verdicts]] of the [llength [sizing::targets::names]] targets, against [sizing::targets::met [dict get $studied [expr {$chosen eq "regulated" ? "long_cascode" : "regulated"}] verdicts]] for the other. $unmet_text

### Sizes of the chosen core

The sizes below are written to `blocks/csa/sizes.spice` as SPICE `.param` lines for the netlist and the layout, with the design currents (i_m1, i_m2 and i_m5). Widths are totals over the fingers. The design puts [format %.1f [expr {[dict get $design currents input] * 1e6}]] uA in M1, [format %.1f [expr {[dict get $design currents cascode] * 1e6}]] uA in M5, M4 and M3, [format %.1f [expr {[dict get $design currents sink] * 1e6}]] uA in M2 and [format %.1f [expr {[dict get $design currents booster] * 1e6}]] uA in the booster, and the simulated currents differ from these by the mirrors' drain voltages.

$sizes_table

### The chosen core at every corner

$core_table

Phase margin in degrees by double injection at the gate of M1:

$loop_table

### Bounds of the primitives' rows

The characterisation rows of mos_fingers hold the slices of M1 and M2 to the gm/ID that the sizes need. Each diode is fed the current density of its device.

$bound_table

## Allowed noise on VREF

The white noise density on VREF that adds 100 e- through the CR-RC weighting of 1 us, from a 1 Ohm resistor in the VREF feed whose contribution `.noise` gives:

$vref_table

## DC feedback

The DC feedback sets AOUT's rest point and carries the DC current at AIN. The script studies the plan's three candidates: [join [lmap {name info} $sizing::feedback::candidates {string cat "`$name`, " [dict get $info title]}] {; }]. The first two are hand-written netlists in `sizing/feedback/`, the third is drawn by `sizing/lib/feedback.tcl`. Each is simulated with the chosen core at [join $study_names {, }], with no leakage and with 1 nA into AIN and out of it (`Ileak`), in place of the analysis-only servo. Its rest point is a fraction of VDD from a resistor divider, 11/19 in the servo (the fraction that keeps M3 and M4 in saturation at 1.08 V).

Newton from nothing, and from the core's own nodes, found railed points of the servo at some corners. At ss_cold_low it found a point with the bias off and AOUT near 0.31 V even from the start-up's last point, while the start-up from zero supplies ends at the rest and holds it for 5 s. So the rest point without leakage is the one that the start-up reaches: the release bench holds AOUT at the start-up's last value through 1 mS, in which Newton converges, and a DC sweep takes that conductance to zero. The operating point is then taken twice from the sweep's last point, the second time from every node of the first. Each operating point with leakage continues from it by a DC sweep of the leakage. The benches add to the core's:

- The settle bench follows the 4 fC step over [expr {[dict get $sizing::evaluate::spans settle] * 1e3}] ms and gives the largest excursion beyond the rest after the step and its time. An extreme in the last tenth of the span fails the demand.
- The ballistic deficit is the efficiency that the feedback takes from the step's peak: the efficiency of the core under the analysis-only servo, which does not discharge Cf, less the efficiency with the feedback, both from the pulse bench. The deficit bench's own figure, the peak against the tail fitted at 2 us and 6 us and extrapolated back to the pulse, is given as the tail fit. It agrees with a single-pole rise and exponential decay, but with the real feedback the tail bends in its first microseconds, so the fit overstates the deficit.
- The start-up bench ramps VDD and VREF from 0 in 10 us, runs [expr {[dict get $sizing::evaluate::spans startup] * 1e3}] ms from all nodes at zero and gives the time from which AOUT stays within 5 mV of where it ends. The start-up meets the demand when that time lies in the first nine tenths of the span and the end lies within 5 mV of the operating point.
- The feedback's own noise is the ENC of the feedback's devices alone: the noise bench weighs each device's output noise density, which `.noise` gives with its summary, through the same CR-RC and adds them. The demand is judged without leakage; with 1 nA the figure includes the shot noise of the feedback that carries the leakage, and is given in the table. The leakage's own shot noise, 107 e, is not in it.

The slow loop's poles are not extracted, so the undershoot and the time of its extreme stand for them. The analysis-only servo is left only where the study needs a core without the feedback: for the comparison of the two cores above and as the efficiency without discharge that the ballistic deficit is taken from. The sizes file, the targets with the feedback and the table of the whole design below have the feedback in its place.

$candidate_table

The $chosen_feedback candidate is chosen. The choice ranks the candidates first by the demands that their structure ties together, carrying 1 nA both ways, their own noise and the ballistic deficit, and then by all six. A feedback whose own element carries the leakage needs tens of nS where it carries it and then has the shot noise and the short Rf Cf of that current, so those three cannot be traded against its sizes, while the undershoot and the start-up follow the integrators' sizes. The $chosen_feedback candidate meets [sizing::feedback::structural [dict get $feedback_verdicts $chosen_feedback]] of the three and [sizing::feedback::met [dict get $feedback_verdicts $chosen_feedback]] of the six at these corners. Its sizes are written to the sizes file with the core's. At every corner and crossing it gives:

$chosen_feedback_table

$corner_feedback_table

Each candidate's transistor currents below 1 nA at ff_hot (85 C) with no leakage, from the study:

$current_table

$feedback_target_text

$feedback_target_table

$feedback_design_table

## Fault predictions

The spec faults of the plan are applied to the schematic of each alternative and simulated at the seven corners: M2 cut from 11 to 5 fingers, which leaves M1 with about a quarter of its current, and M3's length set to 0.13 um. A fault is caught when its figure crosses the locked limit of its row at one corner or more. The ENC includes the 100 e- of the DC feedback.

$fault_table
}]

    file mkdir [file dirname $output]
    set handle [open $output w]
    puts -nonewline $handle $text
    close $handle
    puts "wrote $output"
}
