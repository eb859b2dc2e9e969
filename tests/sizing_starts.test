# Tests of the starts of the operating point: how ngspice found it, the
# verdict against the rest point, and the readings

package require tcltest
namespace import tcltest::*
configure -verbose pe

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach library {reference corners runner sweep tables core benches evaluate report targets feedback starts} {
    source [file join $root sizing lib $library.tcl]
}
puts "running starts tests"

test sizing_starts-1.1 {each of ngspice's ways to an operating point is named, the pseudo-transient before the stepping that failed} -body {
    lmap output {
        "Circuit: x\nstart_aout = 0.6"
        "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed"
        "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed"
        "Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\nWarning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully"
    } {sizing::starts::method $output}
} -result {Newton {gmin stepping} {source stepping} pseudo-transient}

test sizing_starts-1.2 {a failed operating point with no way that found one stops} -body {
    list [catch {sizing::starts::method "Warning: source stepping failed\nError: Transient op failed, timestep too small"} message] $message
} -result {1 {sizing: ngspice reported a failed operating point and no way that it found one}}

test sizing_starts-2.1 {a start agrees within 5 mV of AOUT and 5 % of the supply current, and differs just past either, above or below} -body {
    lmap {aout supply} {0.6049 105.0 0.5951 95.0 0.6051 100 0.5949 100 0.6 105.1 0.6 94.9 0.31 20} {
        sizing::starts::verdict [dict create start_aout $aout start_supply $supply] 0.6 100
    }
} -result {agrees agrees {differs: AOUT +5.1 mV} {differs: AOUT -5.1 mV} {differs: supply +5.1 %} {differs: supply -5.1 %} {differs: AOUT -290.0 mV, supply -80.0 %}}

test sizing_starts-2.2 {a rest point without a positive supply current stops} -body {
    list [catch {sizing::starts::verdict {start_aout 0.6 start_supply 100} 0.6 0} message] $message
} -result {1 {sizing: a rest point's supply current must be positive, not 0}}

test sizing_starts-3.1 {a start's reading needs both figures as numbers and the nodes} -body {
    set results {}
    foreach output {
        "start_aout = 0.6\nstart_supply = 100\naout = 0.6"
        "start_aout = 0.6\naout = 0.6"
        "start_aout = nan\nstart_supply = 100\naout = 0.6"
        "start_aout = 0.6\nstart_supply = undefined\naout = 0.6"
        "start_aout = 0.6\nstart_supply = 100"
    } {
        lappend results [catch {sizing::starts::read_start {name s} $output} message]
    }
    set results
} -result {0 1 1 1 1}

test sizing_starts-3.2 {a ramp that printed no last point of AOUT stops} -body {
    list [catch {sizing::starts::read_ramp {name r} "v(xcore.n2)\[3999\] = 0.4"} message] $message \
        [string match "*v(aout)=0.6*" [sizing::starts::read_ramp {name r} "v(aout)\[3999\] = 0.6\nv(xcore.n2)\[3999\] = 0.4"]]
} -result {1 {sizing: r printed no last point of AOUT} 1}

test sizing_starts-4.1 {the count takes every start, and only those that agree, whatever their order} -body {
    set one [dict create 0 [dict create tt [dict create defaults {verdict agrees} high {verdict {differs: AOUT +9.0 mV}} \
        ramp_10us {failed {no result}} ramp_10ms {verdict agrees}]]]
    set two [dict create 0 [dict create tt [dict create defaults {verdict {differs: AOUT +9.0 mV}} high {verdict agrees} \
        ramp_10us {verdict agrees} ramp_10ms {failed {no result}}]]]
    list [sizing::starts::count $one] [sizing::starts::count $two]
} -result {{2 4} {2 4}}

test sizing_starts-4.2 {the high start sets AOUT and N2 at the corner's VDD, and a ramp's start asks for a run} -body {
    list [sizing::starts::nodeset high {name tt vdd 1.08}] [sizing::starts::nodeset defaults {name tt vdd 1.2}] \
        [catch {sizing::starts::nodeset ramp_10us {name tt vdd 1.2}} message] $message
} -result {{.nodeset v(aout)=1.08 v(xcore.n2)=1.08} {} 1 {sizing: the start ramp_10us takes its node set from a ramp}}

test sizing_starts-4.3 {a corner or sample without a rest point counts its four starts as not agreeing} -body {
    set rests [dict create 0 [dict create tt {aout 0.6 supply_current 100 nodeset {}} ss_cold {failed {start-up failed}}]]
    set results [dict create 0 [dict create tt [dict create defaults {verdict agrees start_aout 0.6 start_supply 100 method Newton} \
        high {verdict agrees start_aout 0.6 start_supply 100 method Newton} ramp_10us {failed {no result}} \
        ramp_10ms {verdict agrees start_aout 0.6 start_supply 100 method Newton}]]]
    set text [sizing::starts::section $results $rests $results $rests]
    list [regexp {At the corners and crossings 3 of 8 starts agree} $text] [regexp {3 of 8 starts agree\.\n\n\| Corner} $text] \
        [string match "*| ss_cold | no leakage | failed: start-up failed |*" $text]
} -result {1 1 1}

test sizing_starts-4.4 {the samples are a corner's with seeds from the first on, and a missing corner stops} -body {
    set sizing::starts::samples 3
    set names [lmap sample [sizing::starts::samples {name tt process tt vdd 1.2 temp 27}] {list [dict get $sample name] [dict get $sample seed]}]
    set sizing::starts::samples 30
    list $names [catch {sizing::starts::samples {}} message] $message \
        [string match "*mos_tt_mismatch*.option seed=2*" [sizing::corners::header {name s process tt vdd 1.2 temp 27 seed 2}]] \
        [catch {sizing::corners::header {name s process tt vdd 1.2 temp 27 seed 0}}]
} -result {{{tt_sample01 1} {tt_sample02 2} {tt_sample03 3}} 1 {sizing: the mismatch samples need a corner, not ''} 1 1}

test sizing_starts-5.1 {a missing result takes the first line of the failure that names its job, in either order, or no result} -body {
    set a "sizing: ngspice failed in /x/csa_tt_defaults: timestep too small\nmore"
    set b "sizing: ngspice failed in /x/csa_ss_cold_high: no convergence"
    list [sizing::starts::reason [list $a $b] csa_ss_cold_high] [sizing::starts::reason [list $b $a] csa_tt_defaults] \
        [sizing::starts::reason [list $a $b] csa_ff_hot]
} -result {{sizing: ngspice failed in /x/csa_ss_cold_high: no convergence} {sizing: ngspice failed in /x/csa_tt_defaults: timestep too small} {no result}}

cleanupTests
