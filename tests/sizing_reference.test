# Tests of the reference's equations and the corner reader

package require tcltest
namespace import tcltest::*
configure -verbose pe

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach library {reference corners} {
    source [file join $root sizing lib $library.tcl]
}
set cases [file join $here cases sizing]
puts "running sizing reference tests"

proc near {value reference tolerance} {
    expr {abs($value / $reference - 1.0) <= $tolerance}
}

test sizing_reference-1.1 {gain for 99 % collection at CD 10 pF and Cf 0.2 pF is 4949} -body {
    format %.3f [sizing::reference::gain_for_efficiency 0.99 10e-12 0.2e-12]
} -result 4949.000

test sizing_reference-1.2 {efficiency of that gain is 99 %} -body {
    format %.6f [sizing::reference::efficiency 4949 10e-12 0.2e-12]
} -result 0.990000

test sizing_reference-1.3 {an efficiency of 1 or more has no gain} -body {
    sizing::reference::gain_for_efficiency 1.0 10e-12 0.2e-12
} -returnCodes error -result {efficiency must lie between 0 and 1, not 1.0}

test sizing_reference-2.1 {Hurwitz bound is 6.62e7 at CL 0.1 pF} -body {
    format %.4g [sizing::reference::hurwitz_bound 1e4 5e6 0.1e-12 10e-12 0.2e-12]
} -result 6.623e+07

test sizing_reference-2.2 {Hurwitz bound is 2.8e7 at CL 0.5 pF} -body {
    format %.4g [sizing::reference::hurwitz_bound 1e4 5e6 0.5e-12 10e-12 0.2e-12]
} -result 2.817e+07

test sizing_reference-2.3 {a heavier load lowers the bound, in both orders} -body {
    set light [sizing::reference::hurwitz_bound 1e4 5e6 0.1e-12 10e-12 0.2e-12]
    set heavy [sizing::reference::hurwitz_bound 1e4 5e6 0.5e-12 10e-12 0.2e-12]
    list [expr {$light > $heavy}] [expr {$heavy > $light}]
} -result {1 0}

test sizing_reference-2.4 {no load and no detector has no bound} -body {
    sizing::reference::hurwitz_bound 1e4 5e6 0 0 0.2e-12
} -returnCodes error -result {the Hurwitz bound needs a positive load and r0}

test sizing_reference-3.1 {rd is 48 kOhm at L 0.6 um, VDS 0.8 V, ID 100 uA} -body {
    format %.1f [sizing::reference::drain_resistance 0.6e-6 0.15e-6 0.8 100e-6]
} -result 48000.0

test sizing_reference-3.2 {rd at the input FET's 0.5 um is 41.3 kOhm} -body {
    format %.0f [sizing::reference::drain_resistance 0.5e-6 0.15e-6 0.8 100e-6]
} -result 41333

test sizing_reference-4.1 {kT/q at 27 C is 25.86 mV} -body {
    format %.5f [sizing::reference::thermal_voltage 27]
} -result 0.02586

test sizing_reference-4.2 {gm at n 1.85 and 100 uA is 2.09 mS at 27 C} -body {
    format %.4g [sizing::reference::weak_gm 100e-6 1.85 [sizing::reference::thermal_voltage 27]]
} -result 0.00209

test sizing_reference-4.3 {the reference's 2.16 mS is 3 % above the value at 27 C, from kT/q of 25.0 mV} -body {
    set own [sizing::reference::weak_gm 100e-6 1.85 [sizing::reference::thermal_voltage 27]]
    list [near 2.16e-3 $own 0.035] [near 2.16e-3 $own 0.03] \
        [format %.4g [sizing::reference::weak_gm 100e-6 1.85 0.025]]
} -result {1 0 0.002162}

test sizing_reference-4.4 {strong-inversion gm of the reference's cascode, 4.5/2.4 um at 10 uA} -body {
    format %.4g [sizing::reference::strong_gm 145e-6 [expr {4.5 / 2.4}] 10e-6]
} -result 7.374e-05

test sizing_reference-5.1 {the locked limits have the seven corners} -body {
    set names {}
    foreach corner [sizing::corners::read [file join $root signoff csa.limits.toml]] {
        lappend names [dict get $corner name]
    }
    set names
} -result {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot}

test sizing_reference-5.2 {corners are read around other tables and comments} -body {
    sizing::corners::read [file join $cases two_corners.toml]
} -result {{name tt process tt vdd 1.2 temp 27} {name ss_hot process ss vdd 1.08 temp 85}}

test sizing_reference-5.3 {a missing limits file, a corner without temp, a garbled temp and no corner all stop} -body {
    set messages {}
    foreach name {missing.toml corner_without_temp.toml corner_garbled_temp.toml no_corner.toml} {
        catch {sizing::corners::read [file join $cases $name]} message
        lappend messages [regsub {^.*/} $message ""]
    }
    set messages
} -result {missing.toml {corner_without_temp.toml has no temp} {corner_garbled_temp.toml has temp = hot} no_corner.toml}

test sizing_reference-5.4 {a process the kit does not have stops} -body {
    sizing::corners::read [file join $cases corner_nokit.toml]
} -returnCodes error -match glob -result {*has process nokit}

cleanupTests
