# The study of the core: choices by search, full evaluation and faults

namespace eval sizing::study {
    variable alternatives {
        regulated {
            title "short M3 with a regulated cascode"
            vcp_widths {2 2.5 2.75 3 3.5}
            compensations {0.05e-12 0.1e-12 0.15e-12 0.2e-12 0.3e-12 0.4e-12}
        }
        long_cascode {
            title "long M3 on its own VCN, more current in M3 and M1, compensation at AOUT"
            vcp_widths {2 2.5 2.75 3 3.5}
            compensations {0.05e-12 0.1e-12 0.15e-12 0.2e-12 0.3e-12 0.4e-12}
        }
    }
    variable phase_margin 60
}

# A design of an alternative with given choices
proc sizing::study::design {alternative folder corner_names choices} {
    return [sizing::core::$alternative $folder $corner_names $choices]
}

# Names of corners
proc sizing::study::names {corners} {
    set names {}
    foreach corner $corners {
        lappend names [dict get $corner name]
    }
    return $names
}

# The VCP diode width, from a list, that gives M4 and M5 the largest least margin
proc sizing::study::search_vcp {alternative tables corners runs workers spiceinit choices} {
    variable alternatives
    set locked [names [lrange $corners 0 6]]
    set best {}
    set best_margin -1e9
    set record {}
    foreach width [dict get $alternatives $alternative vcp_widths] {
        dict set choices vcp_width $width
        set design [design $alternative $tables $locked $choices]
        set results [sizing::evaluate::run $design $corners \
            [file join $runs vcp_$width] $workers $spiceinit {noise}]
        set least 1e9
        dict for {corner figures} $results {
            foreach device {M4 M5} {
                set least [expr {min($least, [dict get $figures margins $device])}]
            }
        }
        lappend record $width $least
        puts [format "  %s: VCP diode %.2f um, least margin of M4 and M5 %.0f mV" $alternative $width $least]
        if {$least > $best_margin} {
            set best_margin $least
            set best $width
        }
    }
    return [list $best $record]
}

# The least compensation capacitance, from a list, whose least phase margin
# at CD 0 and CL 0 reaches the target, or else the one with the best margin
proc sizing::study::search_compensation {alternative tables corners runs workers spiceinit choices} {
    variable alternatives
    variable phase_margin
    set locked [names [lrange $corners 0 6]]
    set record {}
    set best {}
    set best_margin -1e9
    foreach capacitance [dict get $alternatives $alternative compensations] {
        dict set choices compensation $capacitance
        set design [design $alternative $tables $locked $choices]
        set results [sizing::evaluate::run $design $corners \
            [file join $runs compensation_$capacitance] $workers $spiceinit {loop} {{0 0}}]
        set least 1e9
        dict for {corner figures} $results {
            set least [expr {min($least, [dict get $figures loop {0 0} phase_margin])}]
        }
        lappend record $capacitance $least
        puts [format "  %s: compensation %.0f fF, least phase margin at CD 0, CL 0 %.1f deg" \
            $alternative [expr {$capacitance * 1e15}] $least]
        if {$least >= $phase_margin} {
            return [list $capacitance $record]
        }
        if {$least > $best_margin} {
            set best_margin $least
            set best $capacitance
        }
    }
    return [list $best $record]
}

# A copy of a design with one device changed
proc sizing::study::changed {design name changes} {
    set devices {}
    set found 0
    foreach device [dict get $design devices] {
        if {[dict get $device name] eq $name} {
            set device [dict merge $device $changes]
            set found 1
        }
        lappend devices $device
    }
    if {!$found} {
        error "sizing: no device $name to change"
    }
    dict set design devices $devices
    return $design
}

# The spec faults of the plan as designs: M2 cut from 11 to 5 fingers, and M3 at L 0.13 um
proc sizing::study::faults {design} {
    foreach device [dict get $design devices] {
        if {[dict get $device name] eq "M2"} {
            set finger [expr {[dict get $device w] / [dict get $device ng]}]
        }
    }
    set cut [changed $design M2 [dict create w [expr {5 * $finger}] ng 5]]
    dict set cut name "[dict get $design name]_bias_mirror_cut"
    set short [changed $design M3 [dict create l 0.13]]
    dict set short name "[dict get $design name]_cascode_length"
    return [dict create bias_mirror_cut $cut cascode_length $short]
}

# Why a target of the chosen core may stay unmet
proc sizing::study::reason {name} {
    set reasons {
        saturation "At 1.2 V the folded side, the booster and the cascoded load share about 0.3 V of headroom above their VDSsat, and the search of the VCP diode can only move it between M4 and M5."
        gain "The gain rests on the booster's loop around M3 and on the pMOS load, whose output resistance falls at the hot corners."
        efficiency "The efficiency follows from the gain with 0.3 % of ballistic deficit set aside for the DC feedback."
        phase_margin "At CD 0 and CL 0 the crossover lies near the pole at N2, and the compensation at AOUT that would move it lower also slows the rise time."
        enc "M1, M2, M5 and the booster give most of the noise, and the RC filters of VL and VH leave some of the bias noise, before the 100 e- of the DC feedback is added."
        rise_time "M1's current comes from the reference's rise-time equation at ss_hot, and the compensation capacitor at AOUT adds to the load it drives."
        supply_rejection "VCP follows VDD only in part, because the sink of its leg is not cascoded, and N2 moves a little with VDD through the booster load. The output conductances of M5 and M2 turn both into output current."
        supply_current "M1 carries the current that the rise time asks for, and the bias legs, the booster and the load take the rest."
    }
    if {![dict exists $reasons $name]} {
        error "sizing: no reason for the target $name"
    }
    return [dict get $reasons $name]
}

# Size and evaluate both alternatives at every corner and crossing, and
# choose the one that meets more targets, the regulated cascode on a tie.
# A run holds the workers, the start-up file and the folder of the runs.
proc sizing::study::run {folder corners crossings run} {
    variable alternatives
    set workers [dict get $run workers]
    set spiceinit [dict get $run spiceinit]
    set runs [dict get $run folder]
    set locked_names [names $corners]
    set studied {}
    foreach alternative [dict keys $alternatives] {
        puts "sizing the $alternative core at [llength $crossings] corners with $workers workers"
        set choices [dict create compensation 0.2e-12 vcp_width 2.75]
        lassign [search_compensation $alternative $folder $crossings \
            [file join $runs $alternative] $workers $spiceinit $choices] compensation compensation_record
        dict set choices compensation $compensation
        lassign [search_vcp $alternative $folder $crossings \
            [file join $runs $alternative] $workers $spiceinit $choices] vcp_width vcp_record
        dict set choices vcp_width $vcp_width
        set design [design $alternative $folder $locked_names $choices]
        set results [sizing::evaluate::run $design $crossings \
            [file join $runs $alternative full] $workers $spiceinit]
        set verdicts [sizing::targets::check $results]
        puts "  $alternative meets [sizing::targets::met $verdicts] of [llength [sizing::targets::names]] targets"
        dict set studied $alternative [dict create design $design results $results verdicts $verdicts \
            compensation_record $compensation_record vcp_record $vcp_record choices $choices]
    }

    set chosen regulated
    if {[sizing::targets::met [dict get $studied long_cascode verdicts]]
            > [sizing::targets::met [dict get $studied regulated verdicts]]} {
        set chosen long_cascode
    }
    puts "chose the $chosen core"
    return [dict create studied $studied chosen $chosen \
        design [dict get $studied $chosen design] results [dict get $studied $chosen results]]
}

# Predict the spec faults of both alternatives at the seven corners, the
# bias mirror cut of the chosen one alone
proc sizing::study::predict {core corners run} {
    set fault_results {}
    set runs [dict get $run folder]
    dict for {alternative study} [dict get $core studied] {
        set faulted [faults [dict get $study design]]
        set kinds [dict create bias_mirror_cut {cf pulse noise} cascode_length {cf pulse}]
        dict for {fault kinds_of_fault} $kinds {
            if {$fault eq "bias_mirror_cut" && $alternative ne [dict get $core chosen]} continue
            puts "  predicting the fault $fault of $alternative"
            dict set fault_results $alternative $fault [sizing::evaluate::run [dict get $faulted $fault] \
                $corners [file join $runs $alternative $fault] [dict get $run workers] \
                [dict get $run spiceinit] $kinds_of_fault]
        }
    }
    return $fault_results
}

# Table of the sizes of a design
proc sizing::study::sizes_table {design} {
    set size_rows {}
    foreach device [dict get $design devices] {
        if {[dict get $device kind] eq "mos"} {
            lappend size_rows [list [dict get $device name] [dict get $device role] \
                [sizing::sweep::short [dict get $device type]] \
                [sizing::report::number [sizing::core::drawn_width [dict get $device w] [dict get $device ng]] 5] \
                [sizing::report::number [dict get $device l]] [dict get $device ng]]
        } elseif {[dict get $device kind] eq "res"} {
            lappend size_rows [list [dict get $device name] [dict get $device role] [dict get $device type] \
                [sizing::report::number [dict get $device w]] [sizing::report::number [dict get $device l]] ""]
        } else {
            lappend size_rows [list [dict get $device name] [dict get $device role] cap_cmim \
                "[sizing::report::number [expr {[dict get $device c] * 1e15}] 3] fF" "" ""]
        }
    }
    return [sizing::report::table {Device Role Type {W (um)} {L (um)} Fingers} $size_rows]
}

# Tables of a core's figures at its corners: the targets' columns, the
# phase margin at each load, and the allowed noise on VREF
proc sizing::study::core_tables {results} {
    set core_rows {}
    set loop_rows {}
    set vref_rows {}
    dict for {corner figures} $results {
        lappend core_rows [concat [sizing::report::corner_columns $corner $figures] \
            [list [format %.0f [sizing::targets::value enc $figures]] \
            [format %.1f [dict get $figures psrr rejection]]]]
        set row [list $corner]
        foreach load $sizing::benches::loads {
            lappend row [format %.1f [dict get $figures loop $load phase_margin]]
        }
        lappend row [sizing::report::number [expr {[dict get $figures loop {0 0} crossover] / 1e6}] 3]
        lappend loop_rows $row
        lappend vref_rows [list $corner [format %.1f [dict get $figures vref vref]] \
            [format %.2f [dict get $figures vref 0]]]
    }
    return [dict create \
        core [sizing::report::table {Corner {Supply (uA)} {Least margin (mV)} A0 {Efficiency (%)} {Rise time (ns)} {ENC, devices (e)} {ENC with feedback (e)} {Rejection (dB)}} $core_rows] \
        loop [sizing::report::table {Corner {CD 0, CL 0} {CD 0, CL 0.5 pF} {CD 5 pF, CL 0} {CD 5 pF, CL 0.5 pF} {Crossover at CD 0, CL 0 (MHz)}} $loop_rows] \
        vref [sizing::report::table {Corner {CD returned to VREF (nV/rtHz)} {CD returned to VSS (nV/rtHz)}} $vref_rows]]
}

# Table of the bounds of the primitives' gm/ID rows, from the sizes of a
# design and the tables at the seven corners
proc sizing::study::bound_table {design compensation folder corners} {
    set input_design [dict get $design currents input]
    set sink_design [dict get $design currents sink]
    set input_bound [expr {[sizing::core::rise_gm 60e-9 0.5e-12 $compensation 0.9e-12] / $input_design}]
    set m2_gm_id {}
    foreach corner [names $corners] {
        set point [sizing::table::at_density [sizing::table::get $folder sg13_lv_nmos 2 $corner] 0.3 \
            [dict get $design rules m2_density]]
        dict set m2_gm_id $corner [expr {[dict get $point gm] / [dict get $point id]}]
    }
    set bias_corner [sizing::report::worst $m2_gm_id max]
    set bias_bound [expr {1.2 * [dict get $m2_gm_id $bias_corner]}]
    return [sizing::report::table {Row Bound {Diode current} Derivation} [list \
        [list input_gm_id "at least [format %.1f $input_bound] 1/V" \
            "[format %.2f [expr {$input_design * 80.0 / 300.0 * 1e6}]] uA in 80 um" \
            "the gm1 that the reference's equation gives for the locked 60 ns at CD 5 pF, over M1's design current"] \
        [list bias_gm_id "at most [format %.1f $bias_bound] 1/V" \
            "[format %.2f [expr {$sink_design * 1e6}]] uA in 11 fingers" \
            "M2's gm/ID at its density in the tables at $bias_corner, the highest of the seven corners, with 20 % more for the noise that M2 may add"]]]
}

# The report's sections of the sized core and of the allowed noise on VREF
proc sizing::study::section {core folder corners} {
    variable alternatives
    set studied [dict get $core studied]
    set chosen [dict get $core chosen]
    set design [dict get $core design]

    # Targets of both alternatives
    set target_rows {}
    foreach name [sizing::targets::names] {
        set verdict [dict get $studied regulated verdicts $name]
        set row [list $name [sizing::report::limit_text $verdict]]
        foreach alternative [dict keys $studied] {
            set verdict [dict get $studied $alternative verdicts $name]
            lappend row "[sizing::report::number [dict get $verdict value] 4] at [dict get $verdict corner], [expr {[dict get $verdict met] ? "met" : "unmet"}]"
        }
        lappend target_rows $row
    }
    set comparison_table [sizing::report::table [list Target Limit {Short M3, regulated cascode} {Long M3, compensation}] $target_rows]

    # Searches of both alternatives
    set search_rows {}
    foreach alternative [dict keys $studied] {
        set text {}
        foreach {capacitance margin} [dict get $studied $alternative compensation_record] {
            lappend text "[sizing::report::number [expr {$capacitance * 1e15}]] fF: [format %.1f $margin] deg"
        }
        set widths {}
        foreach {width margin} [dict get $studied $alternative vcp_record] {
            lappend widths "$width um: [format %.0f $margin] mV"
        }
        lappend search_rows [list $alternative [join $text {, }] [join $widths {, }] \
            "[sizing::report::number [expr {[dict get $studied $alternative choices compensation] * 1e15}]] fF, [dict get $studied $alternative choices vcp_width] um"]
    }
    set search_table [sizing::report::table {Alternative {Compensation: least phase margin at CD 0, CL 0} {VCP diode: least margin of M4 and M5} Chosen} $search_rows]

    # Unmet targets of the chosen core, with their best figure
    set unmet_lines {}
    dict for {name verdict} [dict get $studied $chosen verdicts] {
        if {[dict get $verdict met]} continue
        lappend unmet_lines "- $name: [sizing::report::number [dict get $verdict value] 4] [dict get $verdict unit] at [dict get $verdict corner] against [dict get $verdict limit]. [reason $name]"
    }
    if {[llength $unmet_lines] == 0} {
        set unmet_text "The chosen core meets every target of this part at every corner and crossing."
    } else {
        set unmet_text "These targets are not met by the chosen core. Each is printed with its worst figure, and no target was eased.\n\n[join $unmet_lines \n]"
    }

    set sizes_table [sizes_table $design]
    set tables [core_tables [dict get $core results]]
    set core_table [dict get $tables core]
    set loop_table [dict get $tables loop]
    set vref_table [dict get $tables vref]
    set bound_table [bound_table $design [dict get $studied $chosen choices compensation] $folder $corners]

    return [subst {## The sized core

The starting sizes miss the gain, so the script sizes two alternatives from the tables and simulates each at the seven corners and at six crossings: mos_ss at -20 C and mos_ff at 85 C, each at 1.08 V and 1.32 V, mos_ff at 85 C with cap_wcs and res_wcs, and mos_ss at -20 C with cap_bcs and res_bcs. Both alternatives keep M1 at 300 um by 0.5 um and M2 at 11 fingers, and both share a bias network: IBIAS into a cascoded nMOS reference, a cascoded leg into the pMOS diode of VH, a leg into the pMOS diode of VCP, and RC filters on the gates of M2 (VL) and of M5 and the booster load (VH). The filters' pass devices are driven from VLC and VDD, so that neither filtered node has capacitance to the other supply. CD is returned to VREF, and 30 fF is added at N2.

The regulated cascode drives M3's gate from a one-transistor booster (M6, loaded by M7) that senses N2, so M3 can be short. The long cascode keeps M3 at 2 um on its own VCN bias, with five load units against four. In both, M1's current comes from the reference's t_r = 2.2 (CL + Cf + Cc + drains) / (mu0 gm1) for 45 ns at ss_hot, and M2 and M3 are as dense as their VDSsat allows with 80 mV to spare. The compensation capacitor Cc at AOUT is the least from a list that gives 60 deg at CD 0 and CL 0 at every corner, and the VCP diode's width is the one that gives M4 and M5 the largest least margin.

AOUT's rest point is set at [dict get $design rest] V by an analysis-only servo from AOUT into AIN that never enters the block's netlist. The servo and a pin of AIN act only below about 10 Hz, under the frequencies that the benches weigh (see `sizing/benches/fixture.inc`). The pulse therefore shows no discharge of Cf, and 0.3 % of ballistic deficit is set aside for the DC feedback. The ENC adds 100 e- in quadrature for the DC feedback.

[sizing::report::table {Alternative Searched} [list [list regulated [dict get $alternatives regulated title]] [list long_cascode [dict get $alternatives long_cascode title]]]]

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

$vref_table}]
}

# The report's section of the fault predictions against the locked limits
proc sizing::study::fault_section {fault_results} {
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
                "[sizing::report::number $least_value 4] to [sizing::report::number $most_value 4]" \
                "[expr {$sense eq "min" ? ">=" : "<="}] $limit" \
                [expr {$caught ? "caught at $corner" : "not caught"}]]
        }
    }
    set fault_table [sizing::report::table {Alternative Fault Row {Predicted figure over the seven corners} {Locked limit} Verdict} $fault_rows]
    return [subst {## Fault predictions

The spec faults of the plan are applied to the schematic of each alternative and simulated at the seven corners: M2 cut from 11 to 5 fingers, which leaves M1 with about a quarter of its current, and M3's length set to 0.13 um. A fault is caught when its figure crosses the locked limit of its row at one corner or more. The ENC includes the 100 e- of the DC feedback.

$fault_table}]
}
