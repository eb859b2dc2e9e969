# First-cut figures of the folded cascode from the device tables

namespace eval sizing::folded {
    # Starting sizes of the architecture, widths and lengths in um
    variable plan {
        M1 {type sg13_lv_pmos l 0.5 w 300 id 51e-6 fingers 30 role {input FET}}
        M2 {type sg13_lv_nmos l 3 w 33 id 70e-6 fingers 11 role {bias source}}
        M3 {type sg13_lv_nmos l 2 w 10 id 19e-6 fingers 1 role {folded cascode}}
        M4 {type sg13_lv_pmos l 1 w 40 id 19e-6 fingers 4 role {load cascode}}
        M5 {type sg13_lv_pmos l 1 w 30 id 19e-6 fingers 3 role {load source}}
    }
    variable feedback 0.2e-12
    variable wiring 30e-15
    variable rest {n2 0.3 aout 0.6 n1_below_vdd 0.3}
}

# Drain-source voltage of each device at the assumed node voltages
proc sizing::folded::drain_voltages {nodes} {
    dict with nodes {
        return [dict create \
            M1 [expr {$vref - $n2}] M2 $n2 M3 [expr {$aout - $n2}] \
            M4 [expr {$n1 - $aout}] M5 [expr {$vdd - $n1}]]
    }
}

# Parallel resistance
proc sizing::folded::parallel {a b} {
    return [expr {$a * $b / ($a + $b)}]
}

# Operating points of every device at one corner, from the tables
proc sizing::folded::lookup {folder corner sizes nodes} {
    set points {}
    dict for {name voltage} [drain_voltages $nodes] {
        set device [dict get $sizes $name]
        set table [sizing::table::get $folder [dict get $device type] [dict get $device l] $corner]
        dict set points $name [sizing::table::device $table \
            [dict get $device w] [dict get $device id] $voltage]
    }
    return $points
}

# Sum of some quantities of one device
proc sizing::folded::sum {point names} {
    set total 0.0
    foreach name $names {
        set total [expr {$total + [dict get $point $name]}]
    }
    return $total
}

# Gain, output resistance, node capacitances and the non-dominant pole
proc sizing::folded::figures {points wiring} {
    set r {}
    foreach name {M1 M2 M3 M4 M5} {
        dict set r $name [expr {1.0 / [dict get $points $name gds]}]
    }
    set gm1 [dict get $points M1 gm]

    # Output resistance of the folded side and of the cascoded load
    set folded_node [parallel [dict get $r M1] [dict get $r M2]]
    set gm3 [sum [dict get $points M3] {gm gmb}]
    set down [expr {$gm3 * [dict get $r M3] * $folded_node + [dict get $r M3] + $folded_node}]
    set gm4 [sum [dict get $points M4] {gm gmb}]
    set up [expr {$gm4 * [dict get $r M4] * [dict get $r M5] + [dict get $r M4] + [dict get $r M5]}]
    set r0 [parallel $down $up]

    # Gate of M1, the folded node N2 and the drains at AOUT
    set drain {cdd cgdol cjd}
    set input [sum [dict get $points M1] {cgg cgsol cgdol}]
    set node [expr {$wiring + [sum [dict get $points M1] $drain] + [sum [dict get $points M2] $drain]
        + [sum [dict get $points M3] {css cgsol cjs}]}]
    set drains [expr {[sum [dict get $points M3] $drain] + [sum [dict get $points M4] $drain]}]

    return [dict create r $r gm1 $gm1 rd1 [dict get $r M1] \
        down $down up $up r0 $r0 gain [expr {$gm1 * $r0}] \
        input $input node $node drains $drains pole [expr {$gm3 / $node}]]
}

# The report's section of the starting sizes at every corner, from the
# tables in a folder
proc sizing::folded::section {folder corners} {
    variable plan
    variable feedback
    variable wiring
    variable rest
    set reference $sizing::reference::parameters
    set device_rows {}
    dict for {name device} $plan {
        dict with device {
            lappend device_rows [list $name $role [sizing::sweep::short $type] $fingers \
                [sizing::report::number $w] [sizing::report::number $l] [sizing::report::number [expr {$id * 1e6}]]]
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
        set points [lookup $folder $name $plan $nodes]
        set figures [figures $points $wiring]
        dict with figures {}

        # The reference's equations with the same currents and lengths
        set ut [sizing::reference::thermal_voltage [dict get $corner temp]]
        set voltages [drain_voltages $nodes]
        set reference_r {}
        foreach device {M1 M2 M3} {
            dict set reference_r $device [sizing::reference::drain_resistance \
                [expr {[dict get $plan $device l] * 1e-6}] [dict get $reference l0] \
                [dict get $voltages $device] [dict get $plan $device id]]
        }
        set reference_gm1 [sizing::reference::weak_gm [dict get $plan M1 id] [dict get $reference n] $ut]
        set reference_gm3 [sizing::reference::strong_gm [dict get $reference kp] \
            [expr {[dict get $plan M3 w] / [dict get $plan M3 l]}] [dict get $plan M3 id]]
        set node_r [parallel [dict get $reference_r M1] [dict get $reference_r M2]]
        set reference_gain [expr {$reference_gm1 * ($reference_gm3 * [dict get $reference_r M3] * $node_r
            + [dict get $reference_r M3] + $node_r)}]

        # Hurwitz bounds at CD 0 and 5 pF, each with the drains alone and
        # with 0.5 pF more, from this corner's own A0 and r0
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
            [sizing::report::number [expr {$gm1 * 1e3}]] [sizing::report::number [expr {$reference_gm1 * 1e3}]] \
            [sizing::report::number [expr {$rd1 / 1e3}]] [sizing::report::number [expr {[dict get $reference_r M1] / 1e3}]] \
            [sizing::report::number [expr {$down / 1e6}]] [sizing::report::number [expr {$up / 1e6}]] \
            [format %.0f $gain] [format %.0f $reference_gain] [format %.2f [expr {$efficiency * 100}]]]
        set row [list $name [sizing::report::number [expr {$input * 1e12}]] [sizing::report::number [expr {$node * 1e15}]] \
            [sizing::report::number [expr {$drains * 1e15}]] [sizing::report::number $pole]]
        foreach bound $bounds {
            lappend row [sizing::report::number $bound]
        }
        lappend pole_rows $row
        puts [format "%-8s gm1 %.3g mS, A0 %.0f, s_m %.3g rad/s, highest bound %.3g rad/s" \
            $name [expr {$gm1 * 1e3}] $gain $pole $highest]
    }
    set worst_gm1 [sizing::report::worst $worst_of(gm1) min]
    set worst_gain [sizing::report::worst $worst_of(gain) min]
    set worst_margin [sizing::report::worst $worst_of(margin) min]
    puts "worst corners: gm1 $worst_gm1, gain $worst_gain, s_m over its bound $worst_margin"

    return "## The starting sizes at every corner

The plan's starting sizes are given below. Where the plan leaves a width or length open (M3's width, and M4 and M5), the script takes the values shown. The node voltages are assumed at N2 [dict get $rest n2] V, AOUT [dict get $rest aout] V and the load's middle node [dict get $rest n1_below_vdd] V below VDD, with VREF and VDD at the corner's supply. M3 and M4 are looked up with their source on the bulk, so their body effect on the threshold is left out here.

[sizing::report::table {Device Role Type Fingers {W (um)} {L (um)} {ID (uA)}} $device_rows]

gm1 and rd1 come from the tables and, beside them, from the reference's equations (weak-inversion gm with n 1.85 and the corner's kT/q, and rd with L0 0.15 um). A0 is gm1 times the output resistance, the folded side (gm3 + gmb3) r3 (r1 || r2) + r3 + (r1 || r2) in parallel with the load (gm4 + gmb4) r4 r5 + r4 + r5. The reference's A0 takes the folded side alone with its own equations and kp 145 uA/V2 for M3. The efficiency is Cf (1 + A0) / (CD + Cin + Cf (1 + A0)) at CD 5 pF and Cf 0.2 pF.

[sizing::report::table {Corner {gm1 (mS)} {gm1, reference (mS)} {rd1 (kOhm)} {rd1, reference (kOhm)} {folded side (MOhm)} {load (MOhm)} A0 {A0, reference} {efficiency (%)}} $corner_rows]

Cin is M1's gate capacitance with its overlaps. C_N2 is the capacitance at N2 with 30 fF of wiring, and s_m = (gm3 + gmb3) / C_N2. The Hurwitz bound is the least s_m that mu0 A0 < 2 r0 (CL + mu0 (CD + Cin)) allows, with the drains of M3 and M4 at AOUT added to CL. CL 0 holds the drains alone.

[sizing::report::table {Corner {Cin (pF)} {C_N2 (fF)} {drains at AOUT (fF)} {s_m (rad/s)} {bound, CD 0, CL 0} {bound, CD 0, CL 0.5 pF} {bound, CD 5 pF, CL 0} {bound, CD 5 pF, CL 0.5 pF}} $pole_rows]

The least gm1 is at $worst_gm1, the least A0 at $worst_gain, and s_m lies closest to its highest bound at $worst_margin."
}
