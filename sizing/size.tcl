# Sizing report of the preamplifier

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach library {reference corners sweep tables folded report} {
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

# Stop with the message alone where the cause is known
try {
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

    # Name the command and commit that made the report
    set commit unknown
    if {![catch {exec git -C $root rev-parse --short HEAD} hash]} {
        set commit $hash
        if {![catch {exec git -C $root status --porcelain --untracked-files=no} changes] && $changes ne ""} {
            append commit " with uncommitted changes"
        }
    }
    set command [list tclsh sizing/size.tcl [relative $output] [relative $folder]]
    if {[file normalize $output] eq [file join $root doc sizing.md]} {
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
}]

    file mkdir [file dirname $output]
    set handle [open $output w]
    puts -nonewline $handle $text
    close $handle
    puts "wrote $output"
} on error {message options} {
    puts stderr $message
    if {![string match "sizing:*" $message]} {
        puts stderr [dict get $options -errorinfo]
    }
    exit 1
}
