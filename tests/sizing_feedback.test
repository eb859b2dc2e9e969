# Tests of the DC feedback study's own procedures

package require tcltest
namespace import tcltest::*
configure -verbose pe

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach library {reference corners runner sweep tables core benches evaluate report targets feedback} {
    source [file join $root sizing lib $library.tcl]
}
set cases [file join $here cases sizing]
puts "running DC feedback tests"

test sizing_feedback-1.1 {a feedback netlist maps its ports and prefixes its inner nodes} -body {
    set devices [sizing::feedback::from_netlist [file join $cases feedback_small.sp]]
    set first [lindex $devices 0]
    list [llength $devices] [dict get $first name] [dict get $first d] [dict get $first g] \
        [dict get $first w] [dict get $first ng] [dict get $first role] [dict get [lindex $devices 1] l]
} -result {3 FMA fb_dm AOUT 2 1 {feedback: pair} 400}

test sizing_feedback-1.2 {a cap_cmim of the netlist gets the kit's capacitance for its area and edge} -body {
    set cap [lindex [sizing::feedback::from_netlist [file join $cases feedback_small.sp]] 2]
    format %.4g [expr {[dict get $cap c] * 1e15}]
} -result 151.6

test sizing_feedback-1.3 {a width that is not a number stops the study} -body {
    sizing::feedback::from_netlist [file join $cases feedback_garbled.sp]
} -returnCodes error -match glob -result {sizing: *not a number}

test sizing_feedback-1.4 {a model the script does not know stops the study} -body {
    sizing::feedback::from_netlist [file join $cases feedback_unknown.sp]
} -returnCodes error -match glob -result {sizing: *does not know}

test sizing_feedback-1.5 {a missing netlist stops the study} -body {
    sizing::feedback::from_netlist [file join $cases feedback_missing.sp]
} -returnCodes error -match glob -result {sizing: no feedback netlist *}

test sizing_feedback-2.1 {the deficit is the efficiency that the feedback takes, never below zero} -body {
    list [format %.2f [sizing::feedback::deficit {pulse {efficiency 99.5}} 99.8]] \
        [format %.2f [sizing::feedback::deficit {pulse {efficiency 99.9}} 99.8]]
} -result {0.30 0.00}

test sizing_feedback-2.2 {the noise bench weighs each feedback device by its own vector, and no other device} -body {
    set design [dict create devices [list \
        [sizing::core::mos M1 sg13_lv_pmos ain vref n1 vref 300 0.5 30 "input FET"] \
        [sizing::core::mos P sg13_lv_pmos AIN fb_g VDD VDD 0.3 10 1 "feedback: source"] \
        [sizing::core::res RT1 VDD fb_r rhigh 0.5 50 "feedback: divider"] \
        [sizing::core::mim CG fb_g VDD 12e-12 "feedback: integrator"]]]
    lassign [sizing::benches::own_noise $design] summary lines
    list $summary [regexp -all -inline {onoise_\S+\^2} $lines] [string match "*print enc_feedback*" $lines]
} -result {{ 1} {onoise_n.xcore.xp.nsg13_lv_pmos^2 onoise_n.xcore.xrt1.nr1^2 onoise_r.xcore.xcg.r1^2} 1}

test sizing_feedback-2.3 {a design without a feedback gets no noise summary and no lines} -body {
    sizing::benches::own_noise [dict create devices [list \
        [sizing::core::mos M1 sg13_lv_pmos ain vref n1 vref 300 0.5 30 "input FET"]]]
} -result {{} {}}

test sizing_feedback-2.4 {a feedback device of an unknown kind stops the bench} -body {
    sizing::benches::own_noise [dict create devices [list \
        [dict create name Q kind diode role "feedback: clamp"]]]
} -returnCodes error -result {sizing: no noise vector for a device of kind diode}

test sizing_feedback-2.5 {the release bench holds each given node through the swept conductance} -body {
    set design [dict create name ideal rest 0.62 feedback test subckt ".subckt csa_core AIN AOUT VDD VREF VSS IBIAS G1\n.ends csa_core"]
    set deck [sizing::benches::deck release $design {name tt process tt vdd 1.2 temp 27} \
        [dict create pins {aout 0.6209 xcore.vlf 0.378} nodeset ".nodeset\n+ v(aout)=0.6209" names ".nodeset\n+ v(aout)=0.6209"]]
    list [regexp -all -inline {Bpin\S+ \S+ 0 I = v\(pin\) \* \(v\(\S+\) - \S+\)} $deck] \
        [string match "*dc vpin 1e-3 0 -1e-5*" $deck] [expr {[string first {print v(aout)[length(v(aout))-1]} $deck] >= 0}]
} -result {{{Bpin_aout aout 0 I = v(pin) * (v(aout) - 0.6209)} {Bpin_xcore_vlf xcore.vlf 0 I = v(pin) * (v(xcore.vlf) - 0.378)}} 1 1}

test sizing_feedback-2.6 {a start-up that printed no last point of AOUT cannot be released} -body {
    sizing::feedback::release [dict create name ideal] {name tt} ".nodeset\n+ v(ain)=1.0" /nonexistent {}
} -returnCodes error -result {sizing: the start-up of ideal_tt printed no last point of AOUT}

# Figures of one corner as the study records them
proc figures {margin efficiency deficit_core undershoot at enc} {
    return [dict create margins [dict create M3 $margin] \
        pulse [dict create efficiency $efficiency rise_time 40] \
        enc_feedback $enc aout 0.7 deficit [dict create deficit 0] \
        settle [dict create undershoot $undershoot excursion_at $at] \
        startup [dict create held_at 0.01 ending 0.7]]
}
set core {a {efficiency 99.8} b {efficiency 99.8}}

test sizing_feedback-3.1 {the worst corner of a demand is found in either order} -body {
    set one [dict create 0 [dict create a [figures 80 99.7 0 1 0.2 78] b [figures 60 99.7 0 6 0.2 78]]]
    set two [dict create 0 [dict create b [figures 60 99.7 0 6 0.2 78] a [figures 80 99.7 0 1 0.2 78]]]
    set results {}
    foreach run [list $one $two] {
        set verdicts [sizing::feedback::demands $run $core]
        lappend results [dict get $verdicts rest met] [format %.0f [dict get $verdicts rest value]] \
            [dict get $verdicts slow_loop met] [format %.0f [dict get $verdicts slow_loop value]]
    }
    set results
} -result {1 60 0 6 1 60 0 6}

test sizing_feedback-3.2 {a margin just under 50 mV and a deficit just over 0.3 % are unmet} -body {
    set verdicts [sizing::feedback::demands [dict create 0 [dict create a [figures 49.9 99.49 0 1 0.2 78]]] $core]
    list [dict get $verdicts rest met] [dict get $verdicts deficit met]
} -result {0 0}

test sizing_feedback-3.2a {own noise just over 90 e, the plan's 100 e less 10 %, is unmet and just under is met, in either order} -body {
    set results {}
    foreach order {{a b} {b a}} {
        set run {}
        foreach corner $order {
            dict set run $corner [figures 80 99.7 0 1 0.2 [expr {$corner eq "a" ? 90.1 : 89.9}]]
        }
        set verdicts [sizing::feedback::demands [dict create 0 $run] $core]
        lappend results [dict get $verdicts noise met] [dict get $verdicts noise value]
    }
    lappend results [dict get [sizing::feedback::demands [dict create 0 [dict create b [figures 80 99.7 0 1 0.2 89.9]]] $core] noise met]
} -result {0 90.1 0 90.1 1}

test sizing_feedback-3.3 {an undershoot whose extreme lies in the last tenth of the span is unmet} -body {
    set verdicts [sizing::feedback::demands [dict create 0 [dict create a [figures 80 99.7 0 1 0.95 78]]] $core]
    dict get $verdicts slow_loop met
} -result 0

test sizing_feedback-3.4 {a corner that failed fails its demand} -body {
    set verdicts [sizing::feedback::demands [dict create 1e-9 [dict create a {failed {railed}}]] $core]
    list [dict get $verdicts leakage met] [dict get $verdicts leakage text]
} -result {0 {fails at a, +1 nA}}

# Figures of one corner whose start-up ends a given distance in V from the rest
proc started {held ending} {
    set result [figures 80 99.7 0 1 0.2 78]
    dict set result startup [dict create held_at $held ending $ending]
    return $result
}

test sizing_feedback-3.5 {the start-up's worst case is the one farthest from the rest, in either order} -body {
    set results {}
    foreach order {{a b c} {c b a}} {
        set run {}
        foreach corner $order {
            dict set run $corner [dict get {a {0.01 0.7138} b {0.01 0.7208} c {0.01 0.701}} $corner]
            dict set run $corner [started {*}[dict get $run $corner]]
        }
        set verdict [dict get [sizing::feedback::demands [dict create 0 $run] {a {efficiency 99.8} b {efficiency 99.8} c {efficiency 99.8}}] startup]
        lappend results [dict get $verdict met] [regexp -inline {[0-9.]+ mV from the rest, at \S+} [dict get $verdict text]]
    }
    set results
} -result {0 {{20.8 mV from the rest, at b,}} 0 {{20.8 mV from the rest, at b,}}}

test sizing_feedback-3.6 {a start-up just past 5 mV from the rest is unmet, and just inside is met} -body {
    list [dict get [sizing::feedback::demands [dict create 0 [dict create a [started 0.01 0.7051]]] $core] startup met] \
        [dict get [sizing::feedback::demands [dict create 0 [dict create a [started 0.01 0.7049]]] $core] startup met] \
        [dict get [sizing::feedback::demands [dict create 0 [dict create a [started 0.451 0.7]]] $core] startup met]
} -result {0 1 0}

test sizing_feedback-3.7 {of two late extremes the larger undershoot is the worst case, in either order} -body {
    set results {}
    foreach order {{a b} {b a}} {
        set run {}
        foreach corner $order {
            dict set run $corner [figures 80 99.7 0 [expr {$corner eq "a" ? 0.03 : 1.53}] 0.95 78]
        }
        set verdict [dict get [sizing::feedback::demands [dict create 1e-9 $run] $core] slow_loop]
        lappend results [dict get $verdict met] [dict get $verdict text]
    }
    set results
} -result {0 {1.53 % at 0.95 of the span at b, +1 nA} 0 {1.53 % at 0.95 of the span at b, +1 nA}}

test sizing_feedback-3.8 {an undershoot over 5 % in the span is worse than a smaller late one, in either order} -body {
    set results {}
    foreach order {{a b} {b a}} {
        set run {}
        foreach corner $order {
            dict set run $corner [expr {$corner eq "a" ? [figures 80 99.7 0 1.5 0.95 78] : [figures 80 99.7 0 5.2 0.4 78]}]
        }
        lappend results [dict get [sizing::feedback::demands [dict create 0 $run] $core] slow_loop text]
    }
    set results
} -result {{5.20 % at 0.40 of the span at b, no leakage} {5.20 % at 0.40 of the span at b, no leakage}}

test sizing_feedback-3.9 {every corner that failed is named} -body {
    set verdicts [sizing::feedback::demands [dict create 1e-9 [dict create a {failed {railed}} b {failed {railed}}]] $core]
    dict get $verdicts leakage text
} -result {fails at a, +1 nA; b, +1 nA}

# Verdicts with the given demands met
proc verdicts {args} {
    set result {}
    foreach demand {rest leakage noise deficit slow_loop startup} {
        dict set result $demand met [expr {$demand in $args}]
    }
    return $result
}

test sizing_feedback-4.1 {the choice puts the structural demands before the count, in either order} -body {
    set wide [verdicts rest leakage slow_loop startup]
    set structural [verdicts rest leakage deficit]
    list [sizing::feedback::choose [dict create a $wide b $structural]] \
        [sizing::feedback::choose [dict create b $structural a $wide]]
} -result {b b}

test sizing_feedback-4.2 {on equal structural demands the count decides, in either order} -body {
    set more [verdicts leakage rest startup]
    set fewer [verdicts leakage]
    list [sizing::feedback::choose [dict create a $fewer b $more]] \
        [sizing::feedback::choose [dict create b $more a $fewer]]
} -result {b b}

test sizing_feedback-4.3 {no candidate stops the study} -body {
    sizing::feedback::choose {}
} -returnCodes error -match glob -result {sizing: no candidate*}

test sizing_feedback-5.1 {the start-up choice puts the undershoot and the start-up before the count, in either order} -body {
    set wide [verdicts rest leakage noise deficit slow_loop]
    set startup [verdicts slow_loop startup]
    list [sizing::feedback::choose_startup [dict create a $wide b $startup]] \
        [sizing::feedback::choose_startup [dict create b $startup a $wide]]
} -result {b b}

test sizing_feedback-5.2 {on equal undershoot and start-up the count decides, in either order, and a tie keeps the first} -body {
    set more [verdicts startup rest noise]
    set fewer [verdicts startup]
    list [sizing::feedback::choose_startup [dict create a $fewer b $more]] \
        [sizing::feedback::choose_startup [dict create b $more a $fewer]] \
        [sizing::feedback::choose_startup [dict create a $fewer b $fewer]]
} -result {b b a}

test sizing_feedback-5.3 {no start-up path stops the study} -body {
    sizing::feedback::choose_startup {}
} -returnCodes error -match glob -result {sizing: no start-up path*}

test sizing_feedback-5.4 {holding the switch open moves its gate to VSS and nothing else, and a design without it stops} -body {
    set design [sizing::feedback::with_reference [dict create name core devices {}] replica]
    set open [sizing::feedback::held_open $design]
    set changed {}
    foreach was [dict get $design devices] is [dict get $open devices] {
        if {$was ne $is} {
            lappend changed [dict get $is name] [dict get $was g] [dict get $is g]
        }
    }
    list [dict get $open name] $changed [catch {sizing::feedback::held_open [dict create name bare devices {}]} message] $message
} -result {core_servo_replica_held_open {SUS fb_su VSS} 1 {sizing: bare has no start-up switch SUS}}

cleanupTests
