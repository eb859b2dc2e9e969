# Tests of the window of AOUT, the saturation margin's rules and the
# choice of the rest reference

package require tcltest
namespace import tcltest::*
configure -verbose pe

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach library {reference corners runner sweep tables core benches evaluate report targets feedback window} {
    source [file join $root sizing lib $library.tcl]
}
puts "running window tests"

# The output of a window bench: points as {aout m3 m4}, down from the rest then up
proc bench {down up} {
    set lines {}
    foreach {sweep points} [list down $down up $up] {
        lappend lines "window $sweep"
        foreach point $points {
            lassign $point aout m3 m4
            lappend lines "window_aout = $aout" "window_m3 = $m3" "window_m4 = $m4"
        }
    }
    return [join $lines \n]
}

test sizing_window-1.1 {the points of both sweeps are ordered by AOUT, the rest once} -body {
    set points [sizing::window::points [bench {{0.60 80 90} {0.59 70 100}} {{0.60 80 90} {0.61 90 80}}]]
    lmap point $points {dict get $point aout}
} -result {0.59 0.60 0.61}

test sizing_window-1.2 {a value that is not a number stops} -body {
    sizing::window::points [bench {{0.60 80 nan}} {{0.60 80 90}}]
} -returnCodes error -result {sizing: the window bench printed window_m4 = nan}

test sizing_window-1.3 {a sweep that printed no point stops} -body {
    sizing::window::points "window down\nwindow_aout = 0.6\nwindow_m3 = 80\nwindow_m4 = 90"
} -returnCodes error -result {sizing: the window bench printed no point of its up sweep}

test sizing_window-1.4 {a point that lacks a device's margin stops} -body {
    sizing::window::points "window down\nwindow_aout = 0.6\nwindow_m3 = 80\nwindow_m4 = 90\nwindow up\nwindow_aout = 0.6\nwindow_m3 = 80\nwindow_m4 = 90\nwindow_aout = 0.61\nwindow_m3 = 80"
} -returnCodes error -result {sizing: a point of the window bench lacks a device's margin}

test sizing_window-1.5 {an output with no window at all stops} -body {
    sizing::window::points "margin_m3 = 80"
} -returnCodes error -result {sizing: the window bench printed no point of its down sweep}

test sizing_window-2.1 {the window ends where a device falls just under 50 mV, and holds at exactly 50 mV} -body {
    set points [sizing::window::points [bench \
        {{0.60 80 90} {0.59 60 100} {0.58 50 110} {0.57 49.9 120}} \
        {{0.60 80 90} {0.61 90 50.0} {0.62 100 49.9}}]]
    set window [sizing::window::edges $points 0.6003]
    list [dict get $window low] [dict get $window low_by] [dict get $window high] [dict get $window high_by] \
        [dict get $window inside] [dict get $window least_device]
} -result {0.58 M3 0.61 M4 1 M3}

test sizing_window-2.2 {a window that runs to the end of a sweep says so} -body {
    set window [sizing::window::edges [sizing::window::points [bench {{0.60 80 90} {0.59 70 100}} {{0.60 80 90}}]] 0.6]
    list [dict get $window low_by] [dict get $window high_by]
} -result {sweep sweep}

test sizing_window-2.3 {a rest outside every window gets the widest one, whichever side lies first} -body {
    set results {}
    foreach {down up} {
        {{0.60 40 90} {0.59 60 90} {0.58 60 90} {0.57 60 90} {0.56 40 90}} {{0.60 40 90} {0.61 60 90} {0.62 40 90}}
        {{0.60 40 90} {0.59 60 90} {0.58 40 90}} {{0.60 40 90} {0.61 60 90} {0.62 60 90} {0.63 60 90} {0.64 40 90}}
    } {
        set window [sizing::window::edges [sizing::window::points [bench $down $up]] 0.6]
        lappend results [dict get $window inside] [dict get $window low] [dict get $window high] [dict get $window least]
    }
    set results
} -result {0 0.57 0.59 40 0 0.61 0.63 40}

test sizing_window-2.4 {no point inside the margin leaves the window empty} -body {
    set window [sizing::window::edges [sizing::window::points [bench {{0.60 40 90}} {{0.60 40 90} {0.61 60 30}}]] 0.6]
    list [dict get $window empty] [dict get $window inside] [dict get $window least] [dict get $window apart]
} -result {1 0 40 {}}

test sizing_window-2.5 {a device below the margin at every point bounds no window and is listed apart} -body {
    set window [sizing::window::edges [sizing::window::points [bench \
        {{0.60 80 40} {0.59 49 45} {0.58 40 49}} {{0.60 80 40} {0.61 90 30}}]] 0.6]
    list [dict get $window apart] [dict get $window low] [dict get $window high] [dict get $window low_by] \
        [dict get $window inside] [dict get $window least_device]
} -result {M4 0.60 0.61 M3 1 M4}

test sizing_window-2.6 {a device whose margin VREST moves by less than the flat spread bounds no window, though it meets the margin at some point} -body {
    set results {}
    foreach {down up} {
        {{0.60 80 45} {0.59 70 54.9} {0.58 40 45}} {{0.60 80 45} {0.61 90 46}}
        {{0.60 80 45} {0.59 70 55.1} {0.58 40 45}} {{0.60 80 45} {0.61 90 46}}
    } {
        set window [sizing::window::edges [sizing::window::points [bench $down $up]] 0.6]
        lappend results [dict get $window apart] [dict get $window empty] [dict get $window low] [dict get $window high]
    }
    set results
} -result {M4 0 0.59 0.61 {} 0 0.59 0.59}

test sizing_window-2.7 {the flat spread is taken as the greatest less the least margin, whichever comes first} -body {
    set results {}
    foreach {down up} {
        {{0.60 80 49} {0.59 70 40}} {{0.60 80 49} {0.61 90 50.1}}
        {{0.60 80 49} {0.59 70 50.1}} {{0.60 80 49} {0.61 90 40}}
    } {
        set window [sizing::window::edges [sizing::window::points [bench $down $up]] 0.6]
        lappend results [dict get $window apart]
    }
    set results
} -result {{} {}}

# A design of roles for the margin's rules
set design [dict create devices [list \
    [sizing::core::mos M3 sg13_lv_nmos AOUT g3 n2 VSS 1 1 1 "folded cascode"] \
    [sizing::core::mos FL1 sg13_lv_nmos a b c VSS 1 1 1 "VL filter resistor"] \
    [sizing::core::mos FLC sg13_lv_pmos a b c VSS 1 1 1 "VL filter capacitor"] \
    [sizing::core::mos F1 sg13_lv_nmos a b c VSS 1 1 1 "feedback: signal feedback Mf, as a resistor"] \
    [sizing::core::mos UG sg13_lv_pmos a b c VDD 1 1 1 "feedback: into G, held at -1 nA"] \
    [sizing::core::mos UH sg13_lv_pmos a b c VDD 1 1 1 "feedback: into H, held at +1 nA"] \
    [sizing::core::mos BAD sg13_lv_pmos a b c VDD 1 1 1 "feedback: as a resistor, held at +1 nA"] \
    [sizing::core::mos FX sg13_lv_pmos a b c VDD 1 1 1 "VL filter"] \
    [sizing::core::res R1 a b rppd 1 1 "feedback: rest resistor"]]]

test sizing_window-3.1 {each role gives its margin rule} -body {
    lmap name {M3 FL1 FLC F1 UG UH} {sizing::core::margin_rule $design $name}
} -result {always resistor capacitor resistor -1e-9 1e-9}

test sizing_window-3.2 {a half of the push-pull output is held only at the leakage that turns it on} -body {
    set held {}
    foreach leak {0 1e-9 -1e-9} {
        lappend held [lmap name {M3 F1 UG UH} {sizing::core::held $design $name $leak}]
    }
    set held
} -result {{1 0 0 0} {1 0 0 1} {1 0 1 0}}

test sizing_window-3.3 {a role with two rules, a filter that is neither, and a resistor device stop} -body {
    list [catch {sizing::core::margin_rule $design BAD} one] $one \
        [catch {sizing::core::margin_rule $design FX} two] $two \
        [catch {sizing::core::margin_rule $design R1} three] $three
} -result {1 {sizing: the role of BAD gives more than one margin rule: feedback: as a resistor, held at +1 nA} 1 {sizing: the role of FX names a filter but neither a resistor nor a capacitor: VL filter} 1 {sizing: R1 is not a transistor}}

# A reference's run: corner to {inside least rejection}, at no leakage only
proc run_of {cases} {
    set corners {}
    dict for {corner case} $cases {
        lassign $case inside least rejection
        dict set corners $corner [dict create window [dict create inside $inside least $least least_device M3] \
            psrr [dict create rejection $rejection]]
    }
    return [dict create 0 $corners]
}

test sizing_window-4.1 {the reference inside its window at more corners is chosen, whichever is listed first} -body {
    set a [sizing::feedback::reference_verdict [run_of {tt {1 80 30} ff {1 60 31}}]]
    set b [sizing::feedback::reference_verdict [run_of {tt {1 80 40} ff {0 20 41}}]]
    list [sizing::feedback::choose_reference [dict create a $a b $b]] \
        [sizing::feedback::choose_reference [dict create b $b a $a]]
} -result {a a}

test sizing_window-4.2 {on a tie the higher least rejection is chosen, whichever is listed first} -body {
    set a [sizing::feedback::reference_verdict [run_of {tt {1 80 36.1} ff {1 60 40}}]]
    set b [sizing::feedback::reference_verdict [run_of {tt {1 80 40} ff {1 60 35.9}}]]
    list [dict get $a rejection] [dict get $b rejection_at] \
        [sizing::feedback::choose_reference [dict create a $a b $b]] \
        [sizing::feedback::choose_reference [dict create b $b a $a]]
} -result {36.1 ff a a}

test sizing_window-4.3 {a failed corner counts as outside its window} -body {
    set verdict [sizing::feedback::reference_verdict [dict create 0 [dict create tt {failed railed}] \
        1e-9 [dict get [run_of {tt {1 80 36}}] 0]]]
    list [dict get $verdict inside] [dict get $verdict cases] [dict get $verdict outside]
} -result {1 2 {{tt, no leakage: failed}}}

cleanupTests
