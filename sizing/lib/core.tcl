# Designs of the preamplifier core and their schematic

namespace eval sizing::core {
    variable reference_current 6.4e-6
    variable feedback 0.2e-12
    variable rest 0.62
    variable mim_area 1.5e-15
    variable mim_edge 40e-18
    # The widest finger in um: the width of the sizing tables' devices. The
    # kit's sg13_lv_pmos gives less current per width as one finger widens
    # past about 15 um (at L 1 um, tt, 27 C, 0.6 V on gate and drain it
    # carries 2.56 uA/um at 10 um, 2.13 at 20 um and 0.49 at 40 um), so no
    # finger is drawn wider than the tables hold
    variable finger 10
}

# Side in um of a square cap_cmim of a given capacitance
proc sizing::core::mim_side {capacitance} {
    variable mim_area
    variable mim_edge
    if {$capacitance <= 0} {
        error "sizing: a cap_cmim needs a positive capacitance, not $capacitance"
    }
    # C = area * s^2 + edge * 4 s, with s in um
    set a [expr {$mim_area}]
    set b [expr {4.0 * $mim_edge}]
    return [expr {(-$b + sqrt($b * $b + 4.0 * $a * $capacitance)) / (2.0 * $a)}]
}

# One MOS device of a design, drawn with the fingers that the study gives.
# Where a finger would be wider than the tables' width, the fingers are
# multiplied by the least whole number that brings each under it, so that a
# device of units keeps its units
proc sizing::core::mos {name type d g s b w l ng role} {
    variable finger
    if {![string is integer -strict $ng] || $ng < 1} {
        error "sizing: $name needs a whole number of fingers, not $ng"
    }
    set split [expr {int(ceil(double($w) / $ng / $finger - 1e-9))}]
    if {$split > 1} {
        set ng [expr {$ng * $split}]
    }
    return [drawn $name $type $d $g $s $b $w $l $ng $role]
}

# One MOS device as a netlist draws it, its fingers as they stand; the
# caller has checked the fingers
proc sizing::core::drawn {name type d g s b w l ng role} {
    return [dict create name $name kind mos type $type d $d g $g s $s b $b \
        w $w l $l ng $ng role $role]
}

# One capacitor of a design, drawn as a number of equal cap_cmim units,
# each square or of a given length in um
proc sizing::core::mim {name plus minus capacitance role {units 1} {length {}}} {
    if {![string is integer -strict $units] || $units < 1} {
        error "sizing: $name needs a whole number of units, not $units"
    }
    set device [dict create name $name kind mim plus $plus minus $minus c $capacitance role $role units $units]
    if {$length ne ""} {
        dict set device length $length
    }
    return $device
}

# Width and length in um of one unit of a capacitor: a square, or the
# width for a given length, from the capacitance of one unit. The sides
# are rounded to 0.01 um, two steps of the 0.005 um grid, which gives the
# units of the cap_array cases; CG's 22.3074 um would round to 22.305 um
# on the grid alone.
proc sizing::core::mim_unit {capacitance units {length {}}} {
    variable mim_area
    variable mim_edge
    if {![string is integer -strict $units] || $units < 1} {
        error "sizing: a capacitor needs a whole number of units, not $units"
    }
    set each [expr {double($capacitance) / $units}]
    if {$length eq ""} {
        set w [mim_side $each]
        set l $w
    } else {
        # C = area * w l + edge * 2 (w + l), with w and l in um
        set l $length
        set w [expr {($each - $mim_edge * 2.0 * $l) / ($mim_area * $l + 2.0 * $mim_edge)}]
        if {$l <= 0 || $w <= 0} {
            error "sizing: no unit of length $length um gives [expr {$each * 1e15}] fF"
        }
    }
    return [lmap side [list $w $l] {expr {round($side * 100.0) / 100.0}}]
}

# One rhigh or rppd resistor of a design, width and length in um
proc sizing::core::res {name plus minus kind w l role {bulk VSS}} {
    return [dict create name $name kind res plus $plus minus $minus b $bulk type $kind w $w l $l role $role]
}

# Width in um that carries a current at a current density in A per m
proc sizing::core::width {current density} {
    return [expr {$current / $density * 1e6}]
}

# A width rounded up to the 5 nm grid
proc sizing::core::grid {w} {
    return [expr {ceil($w / 0.005 - 1e-6) * 0.005}]
}

# Total width of a device whose every finger is on the grid
proc sizing::core::drawn_width {w ng} {
    return [expr {$ng * [grid [expr {double($w) / $ng}]]}]
}

# The subcircuit of a design, ports AIN AOUT VDD VREF VSS IBIAS G1 (the gate of M1)
proc sizing::core::subckt {design {subckt_name csa_core}} {
    set lines [list ".subckt $subckt_name AIN AOUT VDD VREF VSS IBIAS G1"]
    foreach device [dict get $design devices] {
        dict with device {
            if {$kind eq "mos"} {
                lappend lines [format "X%s %s %s %s %s %s w=%.6gu l=%gu ng=%d" \
                    $name $d $g $s $b $type [drawn_width $w $ng] $l $ng]
            } elseif {$kind eq "res"} {
                lappend lines "X$name $plus $minus $b $type w=${w}e-6 l=${l}e-6"
            } else {
                set side [format %.3f [mim_side $c]]
                lappend lines "X$name $plus $minus cap_cmim w=${side}u l=${side}u"
            }
        }
    }
    lappend lines ".ends $subckt_name"
    return [join $lines \n]
}

# Every MOS device of a design by name, with its type
proc sizing::core::transistors {design} {
    set result {}
    if {![dict exists $design devices]} {
        return $result
    }
    foreach device [dict get $design devices] {
        if {[dict get $device kind] eq "mos"} {
            dict set result [dict get $device name] [dict get $device type]
        }
    }
    return $result
}

# The bias network that both designs share: IBIAS into a cascoded nMOS
# reference, a cascoded leg into the pMOS diode of VH, a leg into the
# diode of VCP, and RC filters on the gates of M2 and M5
proc sizing::core::bias {unit_n unit_p vcp_width filter_capacitance cascode_width} {
    set devices {}
    dict with unit_n {
        lappend devices [mos MR1 sg13_lv_nmos vl vl VSS VSS $w $l 1 "reference diode, VL"]
        lappend devices [mos MH1 sg13_lv_nmos vh1 vl VSS VSS $w $l 1 "VH leg source"]
        lappend devices [mos MC1 sg13_lv_nmos vcp vl VSS VSS $w $l 1 "VCP leg source"]
    }
    lappend devices [mos MR2 sg13_lv_nmos IBIAS IBIAS vl VSS $cascode_width 1 1 "reference cascode diode, VLC"]
    lappend devices [mos MH2 sg13_lv_nmos vh IBIAS vh1 VSS $cascode_width 1 1 "VH leg cascode"]
    dict with unit_p {
        lappend devices [mos MH3 sg13_lv_pmos vh vh VDD VDD $w $l 1 "VH diode"]
    }
    lappend devices [mos MC2 sg13_lv_pmos vcp vcp VDD VDD $vcp_width 2 1 "VCP diode"]

    # Filters. Each filter resistor is three rhigh of 0.5/600 um in series,
    # about 4.9 Mohm. Chains of narrow nMOS ran in weak inversion there, so
    # the gate leakage of the filter capacitors through them set the
    # filtered nodes off their sources: VLF up to about 10 mV below VL at
    # ff 85 C, which cut M2's current by a tenth, and at -20 C Newton, gmin
    # and source stepping found no operating point. Above about 10 Mohm
    # that leakage moves M2's current again. The VH resistors' bodies are on
    # VDD, so that VHF has no capacitance to VSS: with them on VSS the
    # rejection at tt fell from 43 to 23 dB.
    # An accumulated pMOS on VSS holds VL: its gate leaks a tenth of what an
    # inverted nMOS does at 85 C for the same capacitance, and the leakage
    # flows through the filter resistor
    foreach {prefix from to body capacitor} [list FL vl vlf VSS \
            [mos FLC sg13_lv_pmos VSS vlf VSS VSS [expr {$filter_capacitance / 2.8e-15 / 10.0}] 10 10 "VL filter capacitor"] \
            FH vh vhf VDD \
            [mos FHC sg13_lv_pmos VDD vhf VDD VDD [expr {$filter_capacitance / 9e-15 / 10.0}] 10 2 "VH filter capacitor"]] {
        set previous $from
        foreach i {1 2 3} {
            set next [expr {$i == 3 ? $to : "r[string tolower $prefix]$i"}]
            lappend devices [res R$prefix$i $previous $next rhigh 0.5 600 \
                "[expr {$prefix eq "FL" ? "VL" : "VH"}] filter resistor" $body]
            set previous $next
        }
        lappend devices $capacitor
    }
    return $devices
}

# Whether a transistor belongs to the DC feedback
proc sizing::core::feedback_device {design name} {
    foreach device [dict get $design devices] {
        if {[dict get $device name] eq $name} {
            return [string match {feedback:*} [dict get $device role]]
        }
    }
    error "sizing: no device $name in the design"
}

# How the saturation margin applies to a transistor, from its role: a
# device that serves as a resistor or a capacitor, whose role names a
# filter or says "as a resistor" or "as a capacitor", is not held to it
# and gives resistor or capacitor; a device whose role says "held at +1 nA"
# or "held at -1 nA", the half of a push-pull output that the leakage of
# that sign turns on, gives that leakage in A; every other transistor gives
# always. A role with more than one of these stops.
proc sizing::core::margin_rule {design name} {
    foreach device [dict get $design devices] {
        if {[dict get $device name] ne $name} continue
        if {[dict get $device kind] ne "mos"} {
            error "sizing: $name is not a transistor"
        }
        set role [dict get $device role]
        set rules {}
        if {[regexp {filter resistor|as a resistor} $role]} {
            lappend rules resistor
        }
        if {[regexp {filter capacitor|as a capacitor} $role]} {
            lappend rules capacitor
        }
        foreach {sign leak} {+ 1e-9 - -1e-9} {
            if {[string first "held at ${sign}1 nA" $role] >= 0} {
                lappend rules $leak
            }
        }
        if {[llength $rules] == 0 && [string match {*filter*} $role]} {
            error "sizing: the role of $name names a filter but neither a resistor nor a capacitor: $role"
        }
        if {[llength $rules] > 1} {
            error "sizing: the role of $name gives more than one margin rule: $role"
        }
        return [expr {[llength $rules] == 0 ? "always" : [lindex $rules 0]}]
    }
    error "sizing: no device $name in the design"
}

# Whether a transistor is held to the saturation margin at a leakage into
# AIN in A
proc sizing::core::held {design name leak} {
    set rule [margin_rule $design $name]
    if {$rule eq "always"} {
        return 1
    }
    if {$rule in {resistor capacitor}} {
        return 0
    }
    return [expr {$leak != 0 && $leak * $rule > 0}]
}

# gm1 in S for a rise time, from the reference's t_r = 2.2 (CL + Cf + Cc +
# drains) / (mu0 gm1) with mu0 = Cf / (Cf + CD + Cin), CD 5 pF and 50 fF of drains
proc sizing::core::rise_gm {rise load compensation input} {
    variable feedback
    set mu0 [expr {$feedback / ($feedback + 5e-12 + $input)}]
    set output [expr {$load + $feedback + $compensation + 50e-15}]
    return [expr {2.2 * $output / ($mu0 * $rise)}]
}

# Current in A that gives M1 the gm for a rise time at the slowest corner
proc sizing::core::input_current {folder corner rise load compensation input} {
    set gm [rise_gm $rise $load $compensation $input]
    set table [sizing::table::get $folder sg13_lv_pmos 0.5 $corner]
    set current 50e-6
    for {set i 0} {$i < 20} {incr i} {
        set point [sizing::table::device $table 300 $current 0.9]
        set current [expr {$gm / ([dict get $point gm] / [dict get $point id])}]
    }
    return $current
}

# Largest current density, from a list, whose VDSsat lies a margin below a
# drain voltage at every corner (corner name to drain voltage)
proc sizing::core::densest {folder type l drains margin candidates} {
    foreach density $candidates {
        set fits 1
        dict for {corner vds} $drains {
            set table [sizing::table::get $folder $type $l $corner]
            set point [sizing::table::at_density $table $vds $density]
            if {[dict get $point vdsat] + $margin > $vds} {
                set fits 0
                break
            }
        }
        if {$fits} {
            return $density
        }
    }
    error "sizing: no density of $type at L $l fits under $drains with $margin V to spare"
}

# Widths of M2 (11 fingers), its reference diode, M5 (in units) and M4 for
# the sink and load currents: the load at gm/ID 14 and its cascode at 20, at tt
proc sizing::core::load_widths {folder sink m2_density cascode_current units} {
    variable reference_current
    set w2 [expr {[width $sink $m2_density] / 11.0}]
    set load_density [expr {[dict get [sizing::table::at_gm_id [sizing::table::get $folder sg13_lv_pmos 2 tt] 0.3 14] id] / 10e-6}]
    set cascode_density [expr {[dict get [sizing::table::at_gm_id [sizing::table::get $folder sg13_lv_pmos 0.5 tt] 0.3 20] id] / 10e-6}]
    return [dict create w2 $w2 reference [expr {11.0 * $w2 * $reference_current / $sink}] \
        w5 [expr {[width $cascode_current $load_density] / double($units)}] \
        w4 [width $cascode_current $cascode_density] \
        load_density $load_density cascode_density $cascode_density]
}

# The regulated cascode: a short M3 whose gate a one-transistor booster
# drives from N2, so the gain no longer rests on M3's length
proc sizing::core::regulated {folder corners choices} {
    variable reference_current
    variable feedback
    variable rest
    set unit $reference_current

    # Booster: small, so its gate adds little to N2, and its VGS sets N2 at each corner
    set booster_current 2e-6
    set booster_density 3.0
    set booster_length 1
    set n2 {}
    foreach corner $corners {
        set table [sizing::table::get $folder sg13_lv_nmos $booster_length $corner]
        dict set n2 $corner [dict get [sizing::table::at_density $table 0.7 $booster_density] vgs]
    }

    # M2 and M3 as dense as their VDSsat allows, with 80 mV to spare
    set m2_density [densest $folder sg13_lv_nmos 2 $n2 0.08 {2.5 2.0 1.5 1.2 1.0 0.8 0.6 0.4}]
    set m3_drains {}
    dict for {corner voltage} $n2 {
        dict set m3_drains $corner [expr {$rest - $voltage}]
    }
    set m3_density [densest $folder sg13_lv_nmos 0.5 $m3_drains 0.08 {1.0 0.8 0.6 0.4}]

    # Currents: four units in the load, whose gm3 keeps the pole at N2 above
    # the crossover, and M1 from the rise time at ss_hot
    set load_units 4
    set cascode_current [expr {$load_units * $unit}]
    set input [input_current $folder ss_hot 45e-9 0.5e-12 [dict get $choices compensation] 0.9e-12]
    set sink [expr {$input + $cascode_current}]

    # Widths from the densities
    set widths [load_widths $folder $sink $m2_density $cascode_current $load_units]
    dict with widths {}
    set w3 [width $cascode_current $m3_density]
    set w6 [width $booster_current $booster_density]

    # M7 mirrors the booster current from VH at L 4 um, so that N2, and with
    # it the output, moves less with VDD
    set w7 [expr {2 * $w5 * $booster_current / $unit}]

    set devices [list \
        [mos M1 sg13_lv_pmos n2 G1 VREF VREF 300 0.5 30 "input FET"] \
        [mos M2 sg13_lv_nmos n2 vlf VSS VSS [expr {11 * $w2}] 2 11 "bias source"] \
        [mos M3 sg13_lv_nmos AOUT g3 n2 VSS $w3 0.5 4 "folded cascode"] \
        [mos M4 sg13_lv_pmos AOUT vcp n1 VDD $w4 0.5 4 "load cascode"] \
        [mos M5 sg13_lv_pmos n1 vhf VDD VDD [expr {$load_units * $w5}] 2 $load_units "load source"] \
        [mos M6 sg13_lv_nmos g3 n2 VSS VSS $w6 $booster_length 1 "booster"] \
        [mos M7 sg13_lv_pmos g3 vhf VDD VDD $w7 4 1 "booster load"] \
        [mim CF AIN AOUT $feedback "feedback capacitor" 4] \
        [mim CC AOUT VSS [dict get $choices compensation] "compensation capacitor"]]
    lappend devices {*}[bias [dict create w $reference l 2] [dict create w $w5 l 2] \
        [dict get $choices vcp_width] 10e-12 10]
    return [dict create name regulated rest $rest devices $devices \
        currents [dict create input $input cascode $cascode_current sink $sink booster $booster_current] \
        rules [dict create n2 $n2 m2_density $m2_density m3_density $m3_density \
            load_density $load_density cascode_density $cascode_density]]
}

# The long cascode: M3 at L 2 um on its own VCN bias, with more current in
# M3 and M1 and a compensation capacitor at AOUT
proc sizing::core::long_cascode {folder corners choices} {
    variable reference_current
    variable feedback
    variable rest
    set unit $reference_current

    # VCN sets N2 about 0.3 V above VSS at tt
    set n2_target 0.3
    set cascode_current [expr {5 * $unit}]
    set n2 {}
    foreach corner $corners {
        dict set n2 $corner $n2_target
    }
    set m2_density [densest $folder sg13_lv_nmos 2 $n2 0.08 {2.5 2.0 1.5 1.2 1.0 0.8 0.6 0.4}]
    set m3_density 0.5
    set m3_point [sizing::table::at_density [sizing::table::get $folder sg13_lv_nmos 2 tt] 0.3 $m3_density]
    set vcn [expr {$n2_target + [dict get $m3_point vgs]}]
    set diode_density [expr {[dict get [sizing::table::at_vgs [sizing::table::get $folder sg13_lv_nmos 5 tt] $vcn $vcn] id] / 10e-6}]

    set input [input_current $folder ss_hot 45e-9 0.5e-12 [dict get $choices compensation] 0.9e-12]
    set sink [expr {$input + $cascode_current}]
    set widths [load_widths $folder $sink $m2_density $cascode_current 5]
    dict with widths {}
    set w3 [width $cascode_current $m3_density]

    set devices [list \
        [mos M1 sg13_lv_pmos n2 G1 VREF VREF 300 0.5 30 "input FET"] \
        [mos M2 sg13_lv_nmos n2 vlf VSS VSS [expr {11 * $w2}] 2 11 "bias source"] \
        [mos M3 sg13_lv_nmos AOUT vcn n2 VSS $w3 2 4 "folded cascode"] \
        [mos M4 sg13_lv_pmos AOUT vcp n1 VDD $w4 0.5 4 "load cascode"] \
        [mos M5 sg13_lv_pmos n1 vhf VDD VDD [expr {5 * $w5}] 2 5 "load source"] \
        [mos MN1 sg13_lv_pmos vcn vhf VDD VDD $w5 2 1 "VCN leg source"] \
        [mos MN2 sg13_lv_nmos vcn vcn VSS VSS [width $unit $diode_density] 5 1 "VCN diode"] \
        [mim CF AIN AOUT $feedback "feedback capacitor" 4] \
        [mim CC AOUT VSS [dict get $choices compensation] "compensation capacitor"]]
    lappend devices {*}[bias [dict create w $reference l 2] [dict create w $w5 l 2] \
        [dict get $choices vcp_width] 10e-12 10]
    return [dict create name long_cascode rest $rest devices $devices \
        currents [dict create input $input cascode $cascode_current sink $sink] \
        rules [dict create n2 $n2 m2_density $m2_density m3_density $m3_density \
            vcn $vcn load_density $load_density cascode_density $cascode_density]]
}

# Write the sizes of a design as SPICE .param lines, um and farads
proc sizing::core::write_sizes {design path generator} {
    set lines [list "* Sizes of the preamplifier core ([dict get $design name])" \
        "* Generated by $generator from the device tables; do not edit."]
    foreach device [dict get $design devices] {
        set key [string tolower [dict get $device name]]
        if {[dict get $device kind] eq "mos"} {
            lappend lines [format ".param %s_w=%.6gu %s_l=%gu %s_ng=%d" \
                $key [drawn_width [dict get $device w] [dict get $device ng]] $key [dict get $device l] $key [dict get $device ng]]
        } elseif {[dict get $device kind] eq "res"} {
            lappend lines [format ".param %s_w=%gu %s_l=%gu" $key [dict get $device w] $key [dict get $device l]]
        } else {
            set units [expr {[dict exists $device units] ? [dict get $device units] : 1}]
            set length [expr {[dict exists $device length] ? [dict get $device length] : ""}]
            lassign [mim_unit [dict get $device c] $units $length] w l
            lappend lines [format ".param %s_c=%gf %s_units=%d %s_w=%.3fu %s_l=%.3fu" \
                $key [expr {[dict get $device c] * 1e15}] $key $units $key $w $key $l]
        }
    }
    set currents [dict get $design currents]
    lappend lines [format ".param i_m1=%.4gu i_m2=%.4gu i_m5=%.4gu" \
        [expr {[dict get $currents input] * 1e6}] [expr {[dict get $currents sink] * 1e6}] \
        [expr {[dict get $currents cascode] * 1e6}]]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}
