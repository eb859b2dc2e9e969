# Cross-checks of the sizing benches on an ideal core with known answers

package require tcltest
namespace import tcltest::*
configure -verbose pe

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach library {reference corners runner sweep tables core benches evaluate report targets} {
    source [file join $root sizing lib $library.tcl]
}
source [file join $here lib spice.tcl]
set folder [file join $root build tests sizing_benches]
set spiceinit [file join $root build spiceinit]
set tt {name tt process tt vdd 1.2 temp 27}
puts "running sizing bench cross-checks in $folder"

# The ideal core with its second pole in rad/s
proc ideal {second_pole} {
    set handle [open [file join $::here cases sizing ideal_core.sp]]
    set text [read $handle]
    close $handle
    return [dict create name ideal_$second_pole rest 0.62 \
        subckt [string map [list @SECOND_POLE@ $second_pole] $text]]
}

# Every bench of an ideal core at tt, once for each second pole
proc figures {second_pole} {
    global folder spiceinit tt cache
    if {![info exists cache($second_pole)]} {
        set results [sizing::evaluate::run [ideal $second_pole] [list $tt] \
            [file join $folder $second_pole] 2 $spiceinit]
        set cache($second_pole) [dict get $results tt]
    }
    return $cache($second_pole)
}

# Phase margin of a gain T0 with poles p1 and p2, found by bisection
proc two_pole_margin {t0 p1 p2} {
    set low $p1
    set high [expr {$t0 * $p1 * 10}]
    for {set i 0} {$i < 200} {incr i} {
        set w [expr {sqrt($low * $high)}]
        set magnitude [expr {$t0 / sqrt(1 + pow($w / $p1, 2)) / sqrt(1 + pow($w / $p2, 2))}]
        if {$magnitude > 1} {
            set low $w
        } else {
            set high $w
        }
    }
    return [expr {180 - (atan($w / $p1) + atan($w / $p2)) * 180 / acos(-1)}]
}

test sizing_benches-1.1 {the loop bench gives the margin of a two-pole loop at CD 0 and 5 pF} -body {
    set results {}
    foreach load {{0 0} {5p 0.5p}} cd {0 5e-12} {
        set t0 [expr {1000 * 0.2e-12 / (0.2e-12 + 0.5e-12 + $cd)}]
        set expected [two_pole_margin $t0 2e6 2e9]
        set measured [dict get [figures 2e9] loop $load phase_margin]
        puts [format "  CD %s: phase margin %.2f deg, two-pole value %.2f deg" [lindex $load 0] $measured $expected]
        lappend results [expr {abs($measured - $expected) < 1.0}]
    }
    set results
} -result {1 1}

test sizing_benches-1.2 {the loop bench's gain at 100 Hz is the core's DC gain} -body {
    spice::compare [dict get [figures 2e9] loop {0 0} gain] 1000 0.01
} -result {within 1.0 %}

test sizing_benches-2.1 {the pulse's rise time is 2.197 times the closed-loop time constant} -body {
    # A single pole at 2 Mrad/s in a loop of gain 1000 Cf / (Cf + CD + Cg)
    set t0 [expr {1000 * 0.2 / 5.7}]
    set tau [expr {1.0 / (2e6 * (1 + $t0))}]
    set measured [dict get [figures 1e13] pulse rise_time]
    puts [format "  rise time %.2f ns, 2.197 tau %.2f ns" $measured [expr {2.197 * $tau * 1e9}]]
    spice::compare $measured [expr {2.197 * $tau * 1e9}] 0.03
} -result {within 3.0 %}

test sizing_benches-2.2 {the efficiency of a gain of 1000 is A Cf / (CD + Cg + Cf (1 + A))} -body {
    # The step is A / (1 + A) of the collected fraction Cf (1 + A) / (CD + Cg + Cf (1 + A))
    set fraction [expr {100 * 0.2 * 1001 / (5.5 + 0.2 * 1001)}]
    set expected [expr {$fraction * 1000 / 1001}]
    set measured [dict get [figures 1e13] pulse efficiency]
    puts [format "  efficiency %.3f %%, expected %.3f %%, collected fraction %.3f %%" $measured $expected $fraction]
    expr {abs($measured - $expected) < 0.02}
} -result 1

test sizing_benches-2.3 {Cf is measured with AOUT driven and AIN held} -body {
    spice::compare [dict get [figures 1e13] cf cf] 0.2e-12 0.005
} -result {within 0.5 %}

test sizing_benches-2.4 {the supply current is the sum of the branch currents, IBIAS once} -body {
    spice::compare [dict get [figures 1e13] supply_current] [expr {6.4 + 1.2 + 0.6}] 0.005
} -result {within 0.5 %}

test sizing_benches-3.1 {the ENC of 100 MOhm at the input is sqrt(4kT/R e^2 tau / 8) / q} -body {
    set kt [expr {1.380649e-23 * 300.15}]
    set expected [expr {sqrt(4 * $kt / 100e6 * exp(2) * 1e-6 / 8) / 1.602176634e-19}]
    set measured [dict get [figures 1e13] enc]
    puts [format "  ENC %.2f e, expected %.2f e" $measured $expected]
    spice::compare $measured $expected 0.02
} -result {within 2.0 %}

test sizing_benches-3.2 {the feedback's own noise is its devices' ENC alone: an rhigh's sqrt(4kT/R e^2 tau / 8) / q, without an equal rhigh's} -body {
    # The rhigh's resistance from a second run with 10 mV across it
    set deck [spice::deck "rhigh of 0.5 um by 50 um" mos_tt {} [join [list \
        {.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ} \
        {.temp 27} {V1 a 0 0.01} {XR a 0 0 rhigh w=0.5e-6 l=50e-6} \
        {.control} {op} {let r = -0.01 / i(v1)} {print r} {.endc} {.end}] \n]]
    set r [spice::figure [spice::run [file join $folder rhigh] $deck] r]
    # The ideal core with the feedback's rhigh and an equal rhigh that is not
    # of the feedback, both from AIN to VREF, whose noise currents flow into
    # Cf as Rin's does
    set subckt [string map [list {.ends csa_core} \
        "XRF AIN VREF VSS rhigh w=0.5e-6 l=50e-6\nXRN AIN VREF VSS rhigh w=0.5e-6 l=50e-6\n.ends csa_core"] \
        [dict get [ideal 1e13] subckt]]
    set design [dict create name ideal_own rest 0.62 feedback test subckt $subckt devices [list \
        [sizing::core::res RF AIN VREF rhigh 0.5 50 "feedback: test resistor"] \
        [sizing::core::res RN AIN VREF rhigh 0.5 50 "not of the feedback"]]]
    set results [dict get [sizing::evaluate::run $design [list $tt] [file join $folder own] 1 $spiceinit {noise}] tt]
    set kt [expr {1.380649e-23 * 300.15}]
    set own [expr {sqrt(4 * $kt / $r * exp(2) * 1e-6 / 8) / 1.602176634e-19}]
    set rin [expr {sqrt(4 * $kt / 100e6 * exp(2) * 1e-6 / 8) / 1.602176634e-19}]
    # The two rhigh and Rin load AIN a little, so the own ENC is held to 10 %,
    # and the whole ENC against the own one, which the loading does not change
    set ratio [expr {[dict get $results enc] / hypot([dict get $results enc_feedback] * sqrt(2), $rin)}]
    puts [format "  R %.4g Ohm; own ENC %.1f e, expected %.1f e; ENC over sqrt(2 own^2 + Rin's^2) %.4f" \
        $r [dict get $results enc_feedback] $own $ratio]
    list [spice::compare [dict get $results enc_feedback] $own 0.1] [spice::compare $ratio 1 0.01]
} -result {{within 10.0 %} {within 1.0 %}}

test sizing_benches-4.1 {the rejection of 1e-3 of VDD at the input is Ct / Cf over 1e-3 (1 + (CD + Ct + Cg) / Cf)} -body {
    set expected [expr {20 * log10((0.1 / 0.2) / (1e-3 * (1 + 5.6 / 0.2)))}]
    set measured [dict get [figures 1e13] psrr rejection]
    puts [format "  rejection %.2f dB, expected %.2f dB" $measured $expected]
    expr {abs($measured - $expected) < 0.2}
} -result 1

test sizing_benches-5.1 {the allowed VREF noise follows a gain of 1 with CD on VREF and 1 + CD / Cf with CD on VSS} -body {
    set results {}
    foreach return {vref 0} gain [list 1.0 [expr {1 + 5.0 / 0.2}]] {
        set expected [expr {100 * 1.602176634e-19 * sqrt(8e-6) / ($gain * 0.2e-12 * exp(1)) * 1e9}]
        set measured [dict get [figures 1e13] vref $return]
        puts [format "  CD returned to %s: %.3f nV/rtHz, expected %.3f nV/rtHz" $return $measured $expected]
        lappend results [spice::compare $measured $expected 0.02]
    }
    set results
} -result {{within 2.0 %} {within 2.0 %}}

cleanupTests
