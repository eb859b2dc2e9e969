# Cross-checks of the preamplifier benches on ideal cores

package require tcltest
namespace import tcltest::*
configure -verbose pe

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib spice.tcl]
set folder [file join $root build tests csa_benches]
set cases [file join $here cases csa]
set benches [file join $root benches csa]
set boltzmann 1.380649e-23
set electron 1.602176634e-19
puts "running preamplifier bench cross-checks in $folder"

# Put an ideal core in place of the block and the signoff header after the title
proc bench_deck {bench core} {
    set handle [open $bench]
    set lines [split [read $handle] \n]
    close $handle
    set include {.include ../../blocks/csa/csa.spice}
    set index [lsearch -exact $lines $include]
    if {$index < 0} {
        error "$bench has no line $include"
    }
    lset lines $index ".include [file join $::cases $core]"
    return [join [concat [lrange $lines 0 0] {{.param vdd=1.2} {.temp 27} {.option seed=1}} [lrange $lines 1 end]] \n]
}

# Run a deck in a fresh folder and return what ngspice printed
proc run_deck {name deck} {
    set run_folder [file join $::folder $name]
    file delete -force $run_folder
    file mkdir $run_folder
    close [open [file join $run_folder .spiceinit] w]
    set handle [open [file join $run_folder run.sp] w]
    puts $handle $deck
    close $handle

    # Run with one thread
    set ::env(OMP_NUM_THREADS) 1
    set previous [pwd]
    cd $run_folder
    set status [catch {exec {*}[auto_execok ngspice] -b run.sp 2>@1} output]
    cd $previous

    # Keep the log, then refuse a failed run
    set handle [open [file join $run_folder run.log] w]
    puts $handle $output
    close $handle
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            error "ngspice reported an error in $run_folder: [string trim $line]"
        }
    }
    if {$status} {
        error "ngspice failed in $run_folder: [lindex [split $output \n] end]"
    }
    return $output
}

# Read a figure of a bench run on an ideal core, running each pair once
proc bench_figure {bench core name} {
    global outputs
    set key [file rootname [file tail $bench]]_[file rootname $core]
    if {![info exists outputs($key)]} {
        set outputs($key) [run_deck $key [bench_deck $bench $core]]
    }
    return [spice::figure $outputs($key) $name]
}

test csa_benches-1.1 {the efficiency of a gain of 100 is A Cf / (CD + Cf (1 + A)), within 0.2 %} -body {
    # The step is A / (1 + A) of the collected fraction Cf (1 + A) / (CD + Cf (1 + A))
    set fraction [expr {100 * 0.2 * 101 / (5 + 0.2 * 101)}]
    set expected [expr {$fraction * 100 / 101}]
    set measured [bench_figure [file join $benches pulse.sp] gain_100.sp efficiency]
    puts [format "  efficiency %.3f %%, expected %.3f %%, collected fraction %.3f %%" $measured $expected $fraction]
    spice::compare $measured $expected 0.002
} -result {within 0.2 %}

test csa_benches-1.1b {the efficiency of a gain of 100 is Cf (1 + A) / (CD + Cf (1 + A)), the issue's formula, within 0.2 %} -body {
    # This is the collected fraction; the bench's step over Q/Cf is A / (1 + A) of it
    set expected [expr {100 * 0.2 * 101 / (5 + 0.2 * 101)}]
    set measured [bench_figure [file join $benches pulse.sp] gain_100.sp efficiency]
    spice::compare $measured $expected 0.002
} -result {within 0.2 %}

test csa_benches-1.2 {the pulse bench reads the 0.2 pF between AIN and AOUT as cf_ff 200, within 0.2 %} -body {
    set measured [bench_figure [file join $benches pulse.sp] gain_100.sp cf_ff]
    puts [format "  cf_ff %.3f, expected 200" $measured]
    spice::compare $measured 200 0.002
} -result {within 0.2 %}

test csa_benches-1.3 {the pulse bench reads 0.2 pF and 0.05 pF more as cf_ff 250, within 0.2 %} -body {
    set measured [bench_figure [file join $benches pulse.sp] gain_100_extra_cf.sp cf_ff]
    puts [format "  cf_ff %.3f, expected 250" $measured]
    spice::compare $measured 250 0.002
} -result {within 0.2 %}

test csa_benches-1.4 {the rise time of one pole of 20 ns is 2.197 tau, within 1 %} -body {
    # 10-90 % of 1 - exp(-t / tau) takes ln(9) tau, and tau is 10 kOhm times 1.5 pF and Cl
    set expected [expr {log(9) * 10e3 * 2e-12 * 1e9}]
    set measured [bench_figure [file join $benches pulse.sp] single_pole.sp rise_time]
    puts [format "  rise time %.3f ns, expected %.3f ns" $measured $expected]
    spice::compare $measured $expected 0.01
} -result {within 1.0 %}

test csa_benches-1.5 {the supply current is 10 uA from VDD, 100 uA from VREF and IBIAS once, within 0.2 %} -body {
    # 1.2 V over 120 kOhm and 12 kOhm, and the 6.4 uA that the bench draws from VDD
    set expected [expr {1.2 / 120e3 * 1e6 + 1.2 / 12e3 * 1e6 + 6.4}]
    set measured [bench_figure [file join $benches pulse.sp] supply_branches.sp supply_current]
    puts [format "  supply current %.3f uA, expected %.3f uA" $measured $expected]
    spice::compare $measured $expected 0.002
} -result {within 0.2 %}

test csa_benches-2.1 {the ENC of 100 MOhm at the input is sqrt(4kT/R tau / 8) e / q, within 1 %} -body {
    # The bench's 10 points a decade read 0.44 % above the integral
    set kt [expr {$boltzmann * 300.15}]
    set expected [expr {sqrt(4 * $kt / 100e6 * 1e-6 / 8) * exp(1) / $electron}]
    set measured [bench_figure [file join $benches noise.sp] input_resistor.sp enc]
    puts [format "  ENC %.3f e, expected %.3f e" $measured $expected]
    spice::compare $measured $expected 0.01
} -result {within 1.0 %}

test csa_benches-3.1 {the rejection of 0.005 of VDD is the test gain over 0.005, within 0.05 dB} -body {
    # Test gain (Ct / Cf) A / (1 + A + (CD + Ct) / Cf) with A 1000, Ct 0.1 pF, Cf 0.2 pF
    set signal [expr {(0.1 / 0.2) * 1000 / (1 + 1000 + (5 + 0.1) / 0.2)}]
    set expected [expr {20 * log10($signal / 0.005)}]
    set measured [bench_figure [file join $benches psrr.sp] supply_divider.sp rejection]
    puts [format "  rejection %.3f dB, expected %.3f dB" $measured $expected]
    expr {abs($measured - $expected) <= 0.05}
} -result 1

test csa_benches-4.1 {the undershoot of poles a and 4 a is r^-((r + 1) / (r - 1)), within 2 %} -body {
    # The step response (b exp(-b t) - a exp(-a t)) / (b - a) has that extreme.
    # The bench's 2.5 us steps read about 0.9 % high.
    set r 4.0
    set expected [expr {100 * pow($r, -($r + 1) / ($r - 1))}]
    set measured [bench_figure [file join $benches settle.sp] two_poles.sp undershoot]
    puts [format "  undershoot %.3f %%, expected %.3f %%" $measured $expected]
    spice::compare $measured $expected 0.02
} -result {within 2.0 %}

test csa_benches-4.2 {the undershoot's extreme is 2 ln(r) / (b - a) after the charge, within 2 %} -body {
    # a is 1 / 200 us, and the charge is centred at 100.5 ns
    set r 4.0
    set a [expr {1 / 200e-6}]
    # The span is the short form's, read from the bench in ms
    set handle [open [file join $benches settle.sp]]
    set text [read $handle]
    close $handle
    if {![regexp {\nlet span = ([0-9.]+)m\n} $text -> span_ms]} {
        error "settle.sp gives no span in ms"
    }
    set expected [expr {(100.5e-9 + 2 * log($r) / (($r - 1) * $a)) / ($span_ms * 1e-3)}]
    set measured [bench_figure [file join $benches settle.sp] two_poles.sp extreme_at]
    puts [format "  extreme at %.5f of the span, expected %.5f" $measured $expected]
    spice::compare $measured $expected 0.02
} -result {within 2.0 %}

test csa_benches-5.1 {a run that prints no efficiency fails to give one} -body {
    bench_figure [file join $cases bench_without_figure.sp] gain_100.sp efficiency
} -returnCodes error -result {ngspice printed no figure efficiency}

test csa_benches-5.2 {a run that prints a truncated efficiency fails to give one} -body {
    bench_figure [file join $cases bench_garbled_figure.sp] gain_100.sp efficiency
} -returnCodes error -match glob -result {*garbled figure efficiency*}

test csa_benches-7.1 {the long form replaces every count of the short form and the include's depth} -body {
    source [file join $root benches csa long.tcl]
    set text [long_form "* b\n.include ../../blocks/csa/csa.spice\n* Counts of the short form\nlet span = 10m\nlet points = 4000\n\nop" {span 80m points 32000}]
    set text
} -result {* b
.include ../../../blocks/csa/csa.spice
* Counts of the long form
let span = 80m
let points = 32000

op}

test csa_benches-7.2 {a bench without counts, with a count the long form lacks, or lacking one it gives, stops} -body {
    list [catch {long_form "* b\nop" {span 1}} one] $one \
        [catch {long_form "* Counts of the short form\nlet span = 1\nlet step = 2" {span 3}} two] $two \
        [catch {long_form "* Counts of the short form\nlet span = 1" {span 3 points 4}} three] $three
} -result {1 {long: the bench has no counts of the short form} 1 {long: the long form gives no count step} 1 {long: the bench has no count points}}

test csa_benches-8.1 {the leakage bench's shot noise of 1 nA at 1 us is 107 e, within 10 % over its long form's 1 ms} -body {
    # ENC^2 = 2 q I tau e^2 / (8 q^2) for a CR-RC of tau
    source [file join $root benches csa long.tcl]
    set expected [expr {sqrt(2 * $electron * 1e-9 * 1e-6 / 8) * exp(1) / $electron}]
    set deck [long_form [bench_deck [file join $benches leakage.sp] shot_noise.sp] [dict get $forms leakage]]
    set output [run_deck leakage_shot_noise [string map {../../../blocks/csa/csa.spice ../../blocks/csa/csa.spice} $deck]]
    set measured [spice::figure $output enc_shot]
    puts [format "  shot noise %.1f e, expected %.1f e, devices %.3g e" $measured $expected [spice::figure $output enc_devices_out]]
    spice::compare $measured $expected 0.10
} -result {within 10.0 %}

test csa_benches-9.1 {the step bench refers 50 mV through 5 fF to the input as 0.25 fC, within 2 %} -body {
    set measured [bench_figure [file join $benches step.sp] supply_coupling.sp disturbance]
    puts [format "  disturbance %.4f fC, expected 0.25 fC" $measured]
    spice::compare $measured 0.25 0.02
} -result {within 2.0 %}

test csa_benches-10.1 {the vref bench's gain is 1 + CD / Cf with the detector on VSS and 1 with it on VREF, within 1 %} -body {
    set result {}
    foreach {to_vss expected} {1 26.0 0 1.0} {
        set deck [string map [list "to_vss=0" "to_vss=$to_vss"] [bench_deck [file join $benches vref.sp] vref_follower.sp]]
        set measured [spice::figure [run_deck vref_$to_vss $deck] vref_gain]
        puts [format "  gain from VREF %.4f, expected %.4f" $measured $expected]
        lappend result [spice::compare $measured $expected 0.01]
    }
    set result
} -result {{within 1.0 %} {within 1.0 %}}

cleanupTests
