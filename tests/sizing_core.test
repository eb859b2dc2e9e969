# Tests of the core's schematic, targets and bench helpers

package require tcltest
namespace import tcltest::*
configure -verbose pe

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach library {reference corners runner sweep tables core benches evaluate report targets study} {
    source [file join $root sizing lib $library.tcl]
}
set folder [file join $root build tests sizing_core]
file mkdir $folder
puts "running sizing core tests"

# One corner's figures, each target at a given offset from its limit
proc corner {offset} {
    set enc [expr {sqrt(300.0 * 300.0 - 100.0 * 100.0)}]
    dict create \
        margins [dict create M1 [expr {50 + $offset}] M2 400] \
        loop [dict create {0 0} [dict create gain [expr {5000 + $offset}] phase_margin [expr {60 + $offset}]] \
            {5p 0.5p} [dict create gain 9000 phase_margin 80]] \
        pulse [dict create efficiency [expr {98.8 + $offset}] rise_time [expr {45 - $offset}]] \
        enc [expr {$enc - 3 * $offset}] \
        psrr [dict create rejection [expr {36 + $offset}]] \
        supply_current [expr {120 - $offset}]
}

# Verdicts of every target as met or unmet
proc verdicts {results} {
    set result {}
    dict for {name verdict} [sizing::targets::check $results] {
        lappend result $name [dict get $verdict met]
    }
    return $result
}

# A small design of one transistor, one filter device and one capacitor
set design [dict create name small rest 0.62 currents {input 60e-6 sink 85e-6 cascode 25e-6 booster 2e-6} devices [list \
    [sizing::core::mos M2 sg13_lv_nmos n2 vlf VSS VSS 70.19 2 11 "bias source"] \
    [sizing::core::mos M3 sg13_lv_nmos AOUT g3 n2 VSS 25.6 0.5 4 "folded cascode"] \
    [sizing::core::mos FL1 sg13_lv_nmos fl1 IBIAS vl VSS 0.15 20 1 "VL filter resistor"] \
    [sizing::core::mim CF AIN AOUT 0.2e-12 "feedback capacitor" 4]]]

test sizing_core-1.1 {every target is met just inside its limit} -body {
    verdicts [dict create tt [corner 0.01]]
} -result {saturation 1 gain 1 efficiency 1 phase_margin 1 enc 1 rise_time 1 supply_rejection 1 supply_current 1}

test sizing_core-1.2 {every target is unmet just past its limit} -body {
    verdicts [dict create tt [corner -0.01]]
} -result {saturation 0 gain 0 efficiency 0 phase_margin 0 enc 0 rise_time 0 supply_rejection 0 supply_current 0}

test sizing_core-1.3 {the worst corner is found with unequal corners in both orders} -body {
    set first [sizing::targets::check [dict create tt [corner 1] ss_hot [corner -1]]]
    set second [sizing::targets::check [dict create ss_hot [corner -1] tt [corner 1]]]
    list [dict get $first rise_time corner] [dict get $second rise_time corner] \
        [dict get $first gain corner] [dict get $second gain corner] [sizing::targets::met $first]
} -result {ss_hot ss_hot ss_hot ss_hot 0}

test sizing_core-1.4 {a corner without a figure or with a garbled one stops the check} -body {
    set missing [corner 0.01]
    dict unset missing psrr
    set garbled [corner 0.01]
    dict set garbled supply_current nan
    list [catch {sizing::targets::check [dict create tt $missing]}] \
        [catch {sizing::targets::check [dict create tt $garbled]} message] $message
} -result {1 1 {sizing: corner tt has the value 'nan'}}

test sizing_core-1.5 {the ENC target adds 100 e- in quadrature} -body {
    format %.2f [sizing::targets::value enc {enc 200}]
} -result 223.61

test sizing_core-2.1 {a cap_cmim of 0.2 pF is 11.494 um square, and none is refused} -body {
    list [format %.3f [sizing::core::mim_side 0.2e-12]] [catch {sizing::core::mim_side 0} message] $message
} -result {11.494 1 {sizing: a cap_cmim needs a positive capacitance, not 0}}

test sizing_core-2.1b {a capacitor's unit is square, or as wide as its length asks, each side rounded to 0.01 um} -body {
    list [sizing::core::mim_unit 0.2e-12 4] [sizing::core::mim_unit 12e-12 16] [sizing::core::mim_unit 6e-12 6 20] \
        [sizing::core::mim_unit 1e-12 1] [sizing::core::mim_unit 0.05e-12 1]
} -result {{5.72 5.72} {22.31 22.31} {33.19 20.0} {25.77 25.77} {5.72 5.72}}

test sizing_core-2.1c {a capacitor of no unit, of part of a unit, or a unit longer than its capacitance allows stops} -body {
    set result {}
    foreach arguments {{0.2e-12 0} {0.2e-12 1.5} {0.2e-12 x} {1e-15 1 75}} {
        catch {sizing::core::mim_unit {*}$arguments} message
        lappend result $message
    }
    lappend result [catch {sizing::core::mim CF AIN AOUT 0.2e-12 "feedback capacitor" 0} message] $message
    join $result \n
} -result {sizing: a capacitor needs a whole number of units, not 0
sizing: a capacitor needs a whole number of units, not 1.5
sizing: a capacitor needs a whole number of units, not x
sizing: no unit of length 75 um gives 1.0 fF
1
sizing: CF needs a whole number of units, not 0}

test sizing_core-2.2 {widths are rounded up to the 5 nm grid, finger by finger} -body {
    list [sizing::core::grid 6.381] [sizing::core::grid 6.385] [sizing::core::grid 0.15] \
        [format %.3f [sizing::core::drawn_width 70.19 11]]
} -result {6.385 6.385 0.15 70.235}

test sizing_core-2.3 {the subcircuit lists every device with its ports and sizes} -body {
    sizing::core::subckt $design
} -result {.subckt csa_core AIN AOUT VDD VREF VSS IBIAS G1
XM2 n2 vlf VSS VSS sg13_lv_nmos w=70.235u l=2u ng=11
XM3 AOUT g3 n2 VSS sg13_lv_nmos w=25.6u l=0.5u ng=4
XFL1 fl1 IBIAS vl VSS sg13_lv_nmos w=0.15u l=20u ng=1
XCF AIN AOUT cap_cmim w=11.494u l=11.494u
.ends csa_core}

test sizing_core-2.4 {filter devices carry no saturation margin, and an unknown device stops} -body {
    list [sizing::core::margin_rule $design M3] [sizing::core::margin_rule $design FL1] \
        [catch {sizing::core::margin_rule $design M9} message] $message
} -result {always resistor 1 {sizing: no device M9 in the design}}

test sizing_core-2.5 {the sizes file holds a .param line for each device} -body {
    set path [sizing::core::write_sizes $design [file join $folder sizes.spice] "a test"]
    set handle [open $path]
    set text [read $handle]
    close $handle
    lrange [split [string trim $text] \n] 2 end
} -result {{.param m2_w=70.235u m2_l=2u m2_ng=11} {.param m3_w=25.6u m3_l=0.5u m3_ng=4} {.param fl1_w=0.15u fl1_l=20u fl1_ng=1} {.param cf_c=200f cf_units=4 cf_w=5.720u cf_l=5.720u} {.param i_m1=60u i_m2=85u i_m5=25u}}

test sizing_core-3.1 {the spec faults cut M2 to 5 fingers and shorten M3 to 0.13 um} -body {
    set faults [sizing::study::faults $design]
    set cut {}
    foreach device [dict get $faults bias_mirror_cut devices] {
        if {[dict get $device name] eq "M2"} {
            set cut [list [format %.3f [dict get $device w]] [dict get $device ng]]
        }
    }
    set short {}
    foreach device [dict get $faults cascode_length devices] {
        if {[dict get $device name] eq "M3"} {
            set short [dict get $device l]
        }
    }
    list $cut $short [dict get $faults cascode_length name]
} -result {{31.905 5} 0.13 small_cascode_length}

test sizing_core-3.2 {a change to a device that is not there stops} -body {
    sizing::study::changed $design M9 {l 1}
} -returnCodes error -result {sizing: no device M9 to change}

test sizing_core-3.3 {a target without a written reason stops} -body {
    sizing::study::reason nokit
} -returnCodes error -result {sizing: no reason for the target nokit}

test sizing_core-4.1 {figures keep the last value of each name and refuse missing or garbled ones} -body {
    set output "enc = 300\nphase_margin = 61.5\nenc = 2.5e+02\n"
    list [sizing::benches::figures $output {enc phase_margin}] \
        [catch {sizing::benches::figures $output {rise_time}} first] $first \
        [catch {sizing::benches::figures "enc = -nan\n" {enc}} second] $second
} -result {{enc 2.5e+02 phase_margin 61.5} 1 {sizing: ngspice printed no rise_time} 1 {sizing: ngspice printed enc = -nan}}

test sizing_core-4.2 {node sets come from node voltages only} -body {
    sizing::benches::nodeset "aout = 6.2e-01\nv(ain) = 0.82\nvdd#branch = -1e-5\nmargin_m1 = 90\naout_dc = 0.62\n@n.x1\[gm\] = 1e-3\nxcore.n2 = 3e-01\ncoarse = 0.8\n"
} -result ".nodeset\n+ v(aout)=6.2e-01\n+ v(ain)=0.82\n+ v(xcore.n2)=3e-01"

test sizing_core-4.3 {an operating point without node voltages stops} -body {
    sizing::benches::nodeset "supply_current = 110\n"
} -returnCodes error -result {sizing: the operating point printed no node voltage}

test sizing_core-4.4 {a loop bench without its load stops} -body {
    sizing::benches::deck loop $design {name tt process tt vdd 1.2 temp 27} {ain 0.8 nodeset {}}
} -returnCodes error -result {sizing: the loop bench has no value for @CD@}

test sizing_core-5.1 {the efficiency is the step over Q / Cf, and a zero Cf stops} -body {
    list [format %.3f [sizing::evaluate::efficiency 0.0198 0.2e-12 4e-15]] \
        [catch {sizing::evaluate::efficiency 0.0198 0 4e-15} message] $message
} -result {99.000 1 {sizing: the efficiency needs a positive Cf and charge, not 0 and 4e-15}}

test sizing_core-6.1 {a finger wider than the tables' width is split by the least whole number, keeping a device's units} -body {
    lmap {w ng} {10.0 1 10.01 1 40.0 4 40.04 4 91.08 4 0.15 1} {
        dict get [sizing::core::mos M sg13_lv_pmos d g s b $w 1 $ng "load source"] ng
    }
} -result {1 2 4 8 12 1}

test sizing_core-6.2 {the widest finger is the width of the sizing tables' devices} -body {
    expr {$sizing::core::finger == $sizing::sweep::width}
} -result 1

test sizing_core-6.3 {a device without a whole positive number of fingers stops} -body {
    lmap ng {0 -2 1.5 {} x} {
        list [catch {sizing::core::mos M sg13_lv_nmos d g s b 5 1 $ng "bias source"} message] $message
    }
} -result {{1 {sizing: M needs a whole number of fingers, not 0}} {1 {sizing: M needs a whole number of fingers, not -2}} {1 {sizing: M needs a whole number of fingers, not 1.5}} {1 {sizing: M needs a whole number of fingers, not }} {1 {sizing: M needs a whole number of fingers, not x}}}

cleanupTests
