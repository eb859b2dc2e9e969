# Tests of the loop bench's probe script

package require tcltest
namespace import tcltest::*
configure -verbose pe

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches csa loop.tcl]
set cases [file join $here cases loop]
set fingers [file join $here cases lookup]
set schematic [file join $root blocks csa csa.spice]
set folder [file join $root build tests csa_loop]
puts "running loop bench tests in $folder"

# Text of a file
proc contents {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# The input FET of two_fingers.spice and of the block's schematic
set two_input {name XM1 model sg13_lv_pmos nets {n2 ain vref vref} w 20e-6 l 0.5e-6 fingers 2}
set m1 [lookup::named [lookup::schematic $schematic] XM1]

test csa_loop-1.1 {every input finger on AIN moves to the probe port, and nothing else of the subcircuit changes} -body {
    lassign [loop::probed [contents [file join $cases two_fingers.spice]] $two_input] copy moved
    list $moved [lrange [split $copy \n] 1 5] [lindex [split [string trim $copy] \n] end]
} -result {2 {{.subckt csa_probed AIN AOUT VDD VREF VSS IBIAS G1} {XM1a n2 G1 VREF VREF sg13_lv_pmos w=10u l=0.5u ng=1} {XM1b n2 G1 VREF VREF sg13_lv_pmos w=10u l=0.5u ng=1} {XM2 n2 vb VSS VSS sg13_lv_nmos w=10u l=2u ng=1} {XF1 AIN vg AOUT VSS sg13_lv_nmos w=0.15u l=20u ng=1}} {.ends csa_probed}}

test csa_loop-1.2 {a netlist with no device on AIN, one cut off before .ends and one without csa give no copy} -body {
    set result {}
    foreach text [list [contents [file join $cases no_input.spice]] [contents [file join $cases no_ends.spice]] "* nothing\n.end"] {
        catch {loop::probed $text $two_input} message
        lappend result $message
    }
    join $result \n
} -result {loop: no input device of the subcircuit csa has its gate on AIN
loop: the subcircuit csa has no .ends
loop: the netlist has no subcircuit csa}

test csa_loop-1.3 {the controlling input of an E or G source on AIN moves too} -body {
    lassign [loop::probed [contents [file join $cases two_pole.spice]] none] copy moved
    list $moved [lsearch -inline -glob [split $copy \n] G1*]
} -result {1 {G1 0 n1 G1 VREF 1m}}

test csa_loop-1.4 {on the netlist split into single fingers on wire pieces the gates of the 30 fingers of M1 move, each from its own piece of AIN} -body {
    lassign [loop::probed [contents [file join $fingers csa_fingers.spice]] $m1] copy moved
    set lines [split $copy \n]
    list $moved [llength [lsearch -all -regexp $lines {^X\S+ n2__\d+ G1 VREF__\d+ VREF__\d+ sg13_lv_pmos w=10u l=0.5u$|^X\S+ VREF__\d+ G1 n2__\d+ VREF__\d+ sg13_lv_pmos w=10u l=0.5u$}]] \
        [llength [lsearch -all -regexp $lines {AIN__\d+ \S+ \S+ sg13_lv}]] [llength [lsearch -all -regexp $lines {^Rw\d+ AIN AIN__\d+ }]]
} -result {30 30 0 37}

test csa_loop-1.5 {with one finger of M1 left out, with the gate of another device on a piece of AIN, or with a MOS on AIN of a core meant to have none, the probe stops} -body {
    set text [contents [file join $fingers csa_fingers.spice]]
    set extra [regsub -line {^(X\d+) (\S+) fb_g__1 } $text {\1 \2 AIN__99 }]
    set result {}
    foreach {copy input} [list [contents [file join $fingers csa_fingers_m1_short.spice]] $m1 $extra $m1 \
            [contents [file join $cases two_fingers.spice]] none] {
        catch {loop::probed $copy $input} message
        lappend result $message
    }
    join $result \n
} -result {loop: the netlist has 29 fingers of 290 um of XM1 (sg13_lv_pmos, d n2 g ain s vref b vref, l 0.5 um), where the schematic gives 30 fingers of 300 um
loop: X33 has its gate on AIN and is no finger of XM1 (sg13_lv_pmos, d n2 g ain s vref b vref, l 0.5 um): X33 AIN__3 AIN__99 VDD__19 VDD__20 sg13_lv_pmos w=0.3u l=10u
loop: 2 transistors have their gate on AIN, where the core has none: XM1a n2 AIN VREF VREF sg13_lv_pmos w=10u l=0.5u ng=1}

test csa_loop-2.1 {of two crossings the least margin is taken, in either order} -body {
    # Crossings at 40 deg and 60 deg of margin
    set first {{1e6 2.0 -130} {2e6 0.5 -140} {3e6 2.0 -120} {4e6 0.5 -120}}
    set second {{1e6 2.0 -120} {2e6 0.5 -120} {3e6 2.0 -130} {4e6 0.5 -140}}
    list [format %.1f [loop::least_margin $first]] [format %.1f [loop::least_margin $second]]
} -result {45.0 45.0}

test csa_loop-2.2 {a margin is interpolated on the log of the magnitude, and wraps into -180 to 180} -body {
    list [format %.1f [loop::least_margin {{1e6 4.0 -100} {2e6 0.25 -140}}]] \
        [format %.1f [loop::least_margin {{1e6 2.0 170} {2e6 0.5 190}}]]
} -result {60.0 0.0}

test csa_loop-2.3 {no crossing, a garbled row and a short row stop} -body {
    list [catch {loop::least_margin {{1e6 2.0 -100} {2e6 1.5 -120}}} one] $one \
        [catch {loop::rows [file join $cases loop_garbled.txt]} two] [string match "*holds nan*" [catch {loop::least_margin [loop::rows [file join $cases loop_garbled.txt]]} three; set three]] \
        [catch {loop::least_margin {{1e6 2.0}}} four] $four
} -result {1 {loop: the loop gain's magnitude never crosses 1} 0 1 1 {loop: a row of the loop gain is not frequency, magnitude and phase: 1e6 2.0}}

test csa_loop-3.1 {an ideal two-pole amplifier gives the margin of its poles through the bench, within 0.5 deg} -body {
    # T = beta A0 / ((1 + s/p1) (1 + s/p2)), beta = Cf / (Cf + CD), CD = 5 pF
    set beta [expr {0.2 / 5.2}]
    set a0 [expr {52.0 * 50.0}]
    set p1 [expr {1.0 / (52e3 * 306.06e-12)}]
    set p2 [expr {1.0 / (50e3 * 1.5915e-12)}]
    set low 1e3
    set high 1e9
    for {set i 0} {$i < 200} {incr i} {
        set w [expr {sqrt($low * $high)}]
        set magnitude [expr {$beta * $a0 / sqrt((1 + pow($w / $p1, 2)) * (1 + pow($w / $p2, 2)))}]
        if {$magnitude > 1} {set low $w} else {set high $w}
    }
    set expected [expr {180 - (atan($w / $p1) + atan($w / $p2)) * 180 / acos(-1)}]

    # Run the bench as signoff would, on the ideal cells
    set run [file join $folder two_pole]
    file delete -force $run
    file mkdir $run
    close [open [file join $run .spiceinit] w]
    set handle [open [file join $run header.spice] w]
    puts $handle ".temp 27\n.param vdd=1.2\n.param cd=5p\n.param cl=0"
    close $handle
    file copy [file join $cases two_pole.spice] [file join $run cells.spice]
    set ::env(SIGNOFF_DIR) $run
    set ::env(SIGNOFF_NETLIST) [file join $run cells.spice]
    set ::env(SIGNOFF_HEADER) [file join $run header.spice]
    set output [exec tclsh [file join $root benches csa loop.tcl] short none]
    regexp {phase_margin = (\S+)} $output -> measured
    puts [format "  phase margin %.2f deg, expected %.2f deg" $measured $expected]
    expr {abs($measured - $expected) < 0.5}
} -result 1

test csa_loop-3.2 {the bench stops without SIGNOFF_NETLIST, and on an unknown form} -body {
    unset -nocomplain ::env(SIGNOFF_NETLIST)
    list [catch {loop::main short} one] $one [catch {loop::main medium} two] $two
} -result {1 {loop: SIGNOFF_NETLIST is not set} 1 {loop: no form medium}}

test csa_loop-3.3 {the bench on the finger-split netlist with one finger of M1 left out stops before any simulation, naming M1} -body {
    set run [file join $folder m1_short]
    file delete -force $run
    file mkdir $run
    set ::env(SIGNOFF_DIR) $run
    set ::env(SIGNOFF_NETLIST) [file join $fingers csa_fingers_m1_short.spice]
    set ::env(SIGNOFF_HEADER) [file join $run header.spice]
    list [catch {exec tclsh [file join $root benches csa loop.tcl] short 2>@1} message] \
        [string match {loop: the netlist has 29 fingers of 290 um of XM1 *} $message] [file exists [file join $run loop.sp]]
} -result {1 1 0}

cleanupTests
