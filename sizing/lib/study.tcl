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
