# Cross-checks of the settling, deficit and start-up benches on ideal cores

package require tcltest
namespace import tcltest::*
configure -verbose pe

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach library {reference corners runner sweep tables core benches evaluate settle} {
    source [file join $root sizing lib $library.tcl]
}
source [file join $here lib spice.tcl]
set folder [file join $root build tests sizing_settle]
set spiceinit [file join $root build spiceinit]
set tt {name tt process tt vdd 1.2 temp 27}
puts "running sizing settling cross-checks in $folder"

# Ideal amplifier and loop: gain 1e4, Cf 0.2 pF, Cd and Cg 5.5 pF, Rf Cf 80 us
set gain 1e4
set cf 0.2e-12
set input 5.5e-12
set feedback [expr {$cf / 80e-6}]
set charge 4e-15
set effective [expr {$cf + ($cf + $input) / $gain}]

# Text of a file of the test cases
proc contents {name} {
    set handle [open [file join $::here cases sizing $name]]
    set text [read $handle]
    close $handle
    return $text
}

# The ideal core with its amplifier's pole in rad/s and its servo's two
# transconductances in S
proc ideal {pole servo} {
    global gain feedback
    set subckt [string map [list @GAIN@ $gain @POLE@ $pole @FEEDBACK@ $feedback @SERVO@ $servo] \
        [contents ideal_settle_core.sp]]
    return [dict create name ideal rest 0.62 feedback $feedback subckt $subckt]
}

# Slow-loop poles a and b = r a in rad/s, and the servo's transconductance
# that gives them, from Ceff s^2 + gf s + g^2 / 1 nF
proc slow_loop {r} {
    global effective feedback
    set a [expr {$feedback / $effective / (1 + $r)}]
    set b [expr {$r * $a}]
    return [list $a $b [expr {sqrt($effective * $a * $b * 1e-9)}]]
}

# Rise and decay time constants of the core without a servo, the roots of
# (Cf + Cin) / (A p) s^2 + Ceff s + gf
proc time_constants {pole} {
    global cf input gain effective feedback
    set alpha [expr {($cf + $input) / ($gain * $pole)}]
    set root [expr {sqrt($effective * $effective - 4 * $alpha * $feedback)}]
    return [list [expr {2 * $alpha / ($effective + $root)}] [expr {2 * $alpha / ($effective - $root)}]]
}

# Run one bench once, and return its runner's failures and its result
proc bench {name kind design span finish} {
    global folder spiceinit tt cache
    if {![info exists cache($name)]} {
        set job [dict create name $name \
            deck [sizing::settle::deck $kind $design $tt $span] \
            folder [file join $folder $name] finish $finish]
        set cache($name) [sizing::runner::run_all [list $job] 1 $spiceinit]
    }
    return $cache($name)
}

# Figures of a bench that must pass
proc figures {name kind design span finish} {
    lassign [bench $name $kind $design $span $finish] failures results
    if {[llength $failures] > 0} {
        error [lindex $failures 0]
    }
    return [dict get $results $name]
}

# The settle bench on the ideal core whose slow-loop poles are r apart
proc settled {r {span 2e-3}} {
    lassign [slow_loop $r] a b servo
    return [figures settle_$r settle [ideal 7.125e4 $servo] $span sizing::settle::read_settle]
}

# The deficit bench on the ideal core without a servo
proc deficit {pole} {
    return [figures deficit_$pole deficit [ideal $pole 0] 0 sizing::settle::read_deficit]
}

# The start-up bench on the RC core, judged against a limit in s
proc started {span limit} {
    set design [dict create name ideal_startup rest 1.2 feedback 0 subckt [contents ideal_startup_core.sp]]
    return [bench startup_$span startup $design $span [list sizing::settle::read_startup $limit]]
}

# What ngspice printed in a run of this file
proc printed {name} {
    set handle [open [file join $::folder $name run.log]]
    set text [read $handle]
    close $handle
    return $text
}

# The same output with one figure's line changed or dropped
proc altered {output name value} {
    set lines {}
    foreach line [split $output \n] {
        if {[regexp "^\\s*$name\\s*=" $line]} {
            if {$value eq ""} continue
            set line "$name = $value"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

test sizing_settle-1.1 {the undershoot of real slow-loop poles r apart is r^-((r+1)/(r-1)) of the step} -body {
    set results {}
    foreach r {13 30} {
        set expected [expr {100 * pow($r, -($r + 1.0) / ($r - 1.0))}]
        set measured [dict get [settled $r] undershoot]
        puts [format "  r %d: undershoot %.4f %%, expected %.4f %%" $r $measured $expected]
        lappend results [spice::compare $measured $expected 0.01]
    }
    set results
} -result {{within 1.0 %} {within 1.0 %}}

test sizing_settle-1.2 {the undershoot's extreme is 2 ln(r) / (b - a) after the pulse} -body {
    set results {}
    foreach r {13 30} {
        lassign [slow_loop $r] a b
        set expected [expr {2 * log($r) / ($b - $a)}]
        set measured [expr {[dict get [settled $r] excursion_at] * 2e-3 - 100.55e-9}]
        puts [format "  r %d: extreme at %.2f us, expected %.2f us" $r [expr {$measured * 1e6}] [expr {$expected * 1e6}]]
        lappend results [spice::compare $measured $expected 0.01]
    }
    set results
} -result {{within 1.0 %} {within 1.0 %}}

test sizing_settle-1.3 {the tail at the end of the span is (r e^-bt - e^-at) / (r - 1) of the step} -body {
    set results {}
    foreach r {13 30} {
        lassign [slow_loop $r] a b
        set t [expr {2e-3 - 100.55e-9}]
        set tail [expr {($r * exp(-$b * $t) - exp(-$a * $t)) / ($r - 1.0)}]
        set expected [expr {-$tail * $charge / $effective}]
        set measured [dict get [settled $r] final]
        puts [format "  r %d: final %.4f mV, expected %.4f mV" $r [expr {$measured * 1e3}] [expr {$expected * 1e3}]]
        lappend results [spice::compare $measured $expected 0.01]
    }
    set results
} -result {{within 1.0 %} {within 1.0 %}}

test sizing_settle-1.4 {the settle bench's step agrees with the pulse bench's within 0.05 %} -body {
    set design [ideal 7.125e4 [lindex [slow_loop 13] 2]]
    set job [dict create name pulse_13 deck [sizing::benches::deck pulse $design $tt] \
        folder [file join $folder pulse_13] \
        finish {apply {{job output} {sizing::benches::figures $output amplitude}}}]
    lassign [sizing::runner::run_all [list $job] 1 $spiceinit] failures results
    set expected [dict get $results pulse_13 amplitude]
    set measured [dict get [settled 13] amplitude]
    puts [format "  step %.5f mV, pulse bench %.5f mV" [expr {$measured * 1e3}] [expr {$expected * 1e3}]]
    spice::compare $measured $expected 0.0005
} -result {within 0.05 %}

test sizing_settle-2.1 {a span that ends before the undershoot's extreme fails} -body {
    lassign [slow_loop 13] a b servo
    lassign [bench settle_13_short settle [ideal 7.125e4 $servo] 0.4e-3 sizing::settle::read_settle] failures
    set excursion [sizing::benches::figures [printed settle_13_short] excursion_at]
    puts [format "  span 0.4 ms: excursion at %.4f of the span, expected beyond 0.9 (extreme at 480 us)" \
        [dict get $excursion excursion_at]]
    puts "  runner: [lindex $failures 0]"
    string match "sizing: settle_13_short found its largest excursion at * so the span is too short" \
        [lindex $failures 0]
} -result 1

test sizing_settle-2.2 {a step that is not negative fails} -body {
    settled 13
    set output [altered [printed settle_13] amplitude -1.9e-02]
    set status [catch {sizing::settle::read_settle {name settle_13} $output} message]
    puts "  amplitude -19 mV: $message, expected a refusal"
    list $status [string match "sizing: settle_13 stepped by *" $message]
} -result {1 1}

test sizing_settle-3.1 {the deficit of a single-pole rise and an exponential decay is exact} -body {
    set results {}
    foreach pole {7.125e4 2.85e4} {
        lassign [time_constants $pole] rise decay
        set x [expr {$rise / $decay}]
        set expected [expr {100 * (1 - (pow($x, $rise / ($decay - $rise)) - pow($x, $decay / ($decay - $rise))))}]
        set measured [dict get [deficit $pole] deficit]
        puts [format "  tr %.2f ns, tf %.2f us: deficit %.5f %%, exact %.5f %%" \
            [expr {$rise * 1e9}] [expr {$decay * 1e6}] $measured $expected]
        lappend results [spice::compare $measured $expected 0.002]
    }
    set results
} -result {{within 0.2 %} {within 0.2 %}}

test sizing_settle-3.2 {the deficit is (tr / tf) (1 + ln(tf / tr)) within that expression's own error} -body {
    set results {}
    foreach pole {7.125e4 2.85e4} {
        lassign [time_constants $pole] rise decay
        set x [expr {$rise / $decay}]
        set exact [expr {100 * (1 - (pow($x, $rise / ($decay - $rise)) - pow($x, $decay / ($decay - $rise))))}]
        set expected [expr {100 * $x * (1 + log(1 / $x))}]
        set allowed [expr {abs($exact - $expected) + 0.002 * $exact}]
        set measured [dict get [deficit $pole] deficit]
        puts [format "  tr %.2f ns: deficit %.5f %%, architecture %.5f %%, allowed %.5f %%" \
            [expr {$rise * 1e9}] $measured $expected $allowed]
        lappend results [expr {abs($measured - $expected) <= $allowed}]
    }
    set results
} -result {1 1}

test sizing_settle-3.3 {the extrapolated step is Q / (Ceff - 2 gf tr), and its efficiency Cf over that} -body {
    lassign [time_constants 7.125e4] rise
    set expected [expr {100 * $cf / ($effective - 2 * $feedback * $rise)}]
    set figures [deficit 7.125e4]
    set measured [sizing::evaluate::efficiency [dict get $figures extrapolated] $cf $charge]
    puts [format "  efficiency %.4f %%, expected %.4f %%" $measured $expected]
    spice::compare $measured $expected 0.0005
} -result {within 0.05 %}

test sizing_settle-3.4 {the efficiency refuses a Cf or charge that is not positive} -body {
    set results {}
    foreach {cf charge} {0 4e-15 0.2e-12 0} {
        lappend results [catch {sizing::evaluate::efficiency 0.02 $cf $charge} message] $message
        puts "  Cf $cf F and $charge C: $message, expected a refusal"
    }
    set results
} -result {1 {sizing: the efficiency needs a positive Cf and charge, not 0 and 4e-15} 1 {sizing: the efficiency needs a positive Cf and charge, not 0.2e-12 and 0}}

test sizing_settle-4.1 {an RC start-up settles within 5 mV at T + tau ln(S tau (1 - e^-T/tau) / 5 mV)} -body {
    # Ramp of 1.2 V in 10 us into 100 kOhm and 1 nF plus Cl 0.5 pF
    set tau [expr {100e3 * (1e-9 + 0.5e-12)}]
    set expected [expr {10e-6 + $tau * log(1.2 / 10e-6 * $tau * (1 - exp(-10e-6 / $tau)) / 5e-3)}]
    lassign [started 2e-3 1e-3] failures results
    set figures [dict get $results startup_2e-3]
    puts [format "  settled at %.2f us, expected %.2f us, rest %.4f V, final %.3g V" \
        [expr {[dict get $figures settled_at] * 1e6}] [expr {$expected * 1e6}] \
        [dict get $figures rest] [dict get $figures final]]
    list [spice::compare [dict get $figures settled_at] $expected 0.005] \
        [expr {abs([dict get $figures rest] - 1.2) < 1e-6}] [expr {abs([dict get $figures final]) < 1e-6}]
} -result {{within 0.5 %} 1 1}

test sizing_settle-4.2 {a start-up that settles after its limit fails} -body {
    set figures [sizing::benches::figures [printed startup_2e-3] settled_at]
    set status [catch {sizing::settle::read_startup 0.5e-3 {name startup_2e-3} [printed startup_2e-3]} message]
    puts [format "  settled at %.2f us against a limit of 500 us: %s" [expr {[dict get $figures settled_at] * 1e6}] $message]
    list $status [string match "sizing: startup_2e-3 settled at * s, not before 0.5e-3 s" $message]
} -result {1 1}

test sizing_settle-4.3 {a start-up that never enters the band reports the span, and fails at a limit of the span} -body {
    lassign [started 0.3e-3 0.3e-3] failures
    set figures [sizing::benches::figures [printed startup_0.3e-3] {settled_at final}]
    puts [format "  span 300 us: settled at %.2f us, expected 300 us, final %.2f mV outside the band" \
        [expr {[dict get $figures settled_at] * 1e6}] [expr {[dict get $figures final] * 1e3}]]
    puts "  runner: [lindex $failures 0]"
    list [expr {[dict get $figures settled_at] == 0.3e-3}] [expr {abs([dict get $figures final]) > 5e-3}] \
        [string match "sizing: startup_0.3e-3 settled at * s, not before 0.3e-3 s" [lindex $failures 0]]
} -result {1 1 1}

test sizing_settle-5.1 {a missing or garbled figure fails in each bench's reading} -body {
    settled 13
    deficit 7.125e4
    started 2e-3 1e-3
    set results {}
    foreach {reader run names} {
        sizing::settle::read_settle settle_13 {base amplitude undershoot excursion_at final}
        sizing::settle::read_deficit deficit_7.125e4 {amplitude extrapolated deficit}
        {sizing::settle::read_startup 1e-3} startup_2e-3 {rest settled_at final}
    } {
        foreach name $names {
            foreach value {{} nan -nan undefined} {
                set output [altered [printed $run] $name $value]
                set status [catch {{*}$reader [dict create name $run] $output} message]
                if {!$status || ![string match "sizing: ngspice printed *" $message]} {
                    lappend results "$run with $name = '$value' gave '$message'"
                }
            }
        }
        puts "  $run: each of $names missing, nan, -nan and a word fails"
    }
    set results
} -result {}

cleanupTests
