# Tests of the lookup of devices by their terminals' nets and size

package require tcltest
namespace import tcltest::*
configure -verbose pe

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches csa headroom.tcl]
set cases [file join $here cases lookup]
set fixtures [file join $here fixtures]
set schematic [file join $root blocks csa csa.spice]
puts "running tests of the device lookup on $cases and $fixtures"

# Text of a file
proc contents {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# The MOS lines of a netlist file, its own parameters and those of its includes
proc mos {path {top csa}} {
    set text [contents $path]
    return [dict get [lookup::devices $text [lookup::parameters $text [file dirname $path]] $top] mos]
}

# Every transistor that the study holds at any leakage, as a schematic device
proc every_held {} {
    global schematic
    set names {}
    set held {}
    foreach leak {0 1e-9 -1e-9} {
        foreach spec [headroom::held $schematic $leak] {
            if {[dict get $spec name] ni $names} {
                lappend names [dict get $spec name]
                lappend held $spec
            }
        }
    }
    return $held
}

# Each held transistor's name, finger count and summed width in um in a netlist
proc held_found {path} {
    set devices [mos $path]
    lmap spec [every_held] {
        set found [lookup::find $devices $spec]
        list [dict get $spec name] [dict get $found count] [format %.6g [expr {[dict get $found width] * 1e6}]]
    }
}

# The lookup's message with the folders of paths left out
proc message {script} {
    if {![catch {uplevel 1 $script} result]} {
        return "no error: $result"
    }
    regsub -all {/\S*/} $result {}
}

set held_sizes {{XM1 30 300} {XM2 11 70.235} {XM3 4 25.6} {XM4 8 74.64} {XM5 12 91.08} {XM6 1 0.67} {XM7 2 14.23} {XMR1 1 5.335} {XMH1 1 5.335} {XMC1 1 5.335} {XMR2 1 10} {XMH2 1 10} {XMH3 3 22.77} {XMC2 1 3.5} {XFB0 1 0.15} {XFBP 1 10} {XFBN1 1 10} {XFBN 1 1.5} {XRK 1 0.835} {XRP 1 2} {XRS 1 1} {XRD 1 0.15} {XFS 1 2} {XFR 12 1.8} {XXS2 1 0.15} {XXF2 200 30} {XA1 1 0.15} {XA2 1 0.15} {XB1 1 0.15} {XB2 1 0.15} {XDA 7 1.05} {XDB 8 1.2} {XP 1 0.3} {XXS 1 1.5} {XXF 200 30} {XMH 10 1.5} {XXS4 1 1.5} {XXF3 20 3} {XK 1 0.15} {XUH 8 1.2} {XDK 1 0.15} {XUG 9 1.35}}

test csa_lookup-1.1 {every held transistor of the schematic is found with its width and fingers} -body {
    held_found $schematic
} -result $held_sizes

test csa_lookup-1.2 {the netlist split into single fingers on wire pieces gives every held transistor the same width and fingers} -body {
    held_found [file join $cases csa_fingers.spice]
} -result $held_sizes

test csa_lookup-1.3 {every transistor of the finger-split netlist is found, with no dummy and no line left over, and every wire between pieces dropped} -body {
    set text [contents [file join $cases csa_fingers.spice]]
    set devices [lookup::devices $text]
    set sorted [lookup::all [dict get $devices mos] [lookup::schematic $schematic] {VDD VSS VREF}]
    list [llength [dict get $devices mos]] [dict size [dict get $sorted found]] [llength [dict get $sorted dummies]] \
        [llength [dict get $sorted unmatched]] [llength [dict get $devices others]] \
        [lsearch -all -inline -glob [lmap element [dict get $devices elements] {dict get $element name}] Rw*]
} -result {632 54 0 0 40 {}}

test csa_lookup-1.4 {the finger-split netlist with one finger of M1 left out fails, naming M1} -body {
    message {held_found [file join $cases csa_fingers_m1_short.spice]}
} -result {lookup: the netlist has 29 fingers of 290 um of XM1 (sg13_lv_pmos, d n2 g ain s vref b vref, l 0.5 um), where the schematic gives 30 fingers of 300 um}

test csa_lookup-2.1 {signoff's rc extraction of mos_fingers_input gives one pMOS of 8 fingers, 80 um, on D G S B, beside two dummies} -body {
    set devices [mos [file join $fixtures mos_fingers_input.spice] mos_fingers_input]
    set spec {name M model sg13_lv_pmos nets {d g s b} w 80e-6 l 0.5e-6 fingers 8}
    set sorted [lookup::all $devices [list $spec]]
    set found [dict get $sorted found M]
    list [dict get $found count] [format %.6g [expr {[dict get $found width] * 1e6}]] \
        [lmap line [dict get $sorted dummies] {lindex $line 0}] [dict get $sorted unmatched]
} -result {8 80 {X5 X6} {}}

test csa_lookup-2.2 {signoff's rc extraction of mirror_cascoded_bias gives the 11:1 mirror and its cascodes, beside six dummies} -body {
    set devices [mos [file join $fixtures mirror_cascoded_bias.spice] mirror_cascoded_bias]
    set specs {
        {name MR model sg13_lv_nmos nets {xr in s b} w 6.38e-6 l 2e-6 fingers 2}
        {name MO model sg13_lv_nmos nets {xo in s b} w 70.18e-6 l 2e-6 fingers 22}
        {name MRC model sg13_lv_nmos nets {in vc xr b} w 6.38e-6 l 1e-6 fingers 2}
        {name MOC model sg13_lv_nmos nets {out vc xo b} w 70.18e-6 l 1e-6 fingers 22}
    }
    set sorted [lookup::all $devices $specs]
    list [dict map {name found} [dict get $sorted found] {
        list [dict get $found count] [format %.6g [expr {[dict get $found width] * 1e6}]]
    }] [lsort -dictionary [lmap line [dict get $sorted dummies] {lindex $line 0}]] [dict get $sorted unmatched]
} -result {{MR {2 6.38} MO {22 70.18} MRC {2 6.38} MOC {22 70.18}} {X8 X19 X36 X40 X43 X51} {}}

test csa_lookup-3.1 {the small netlist gives its two schematic transistors, a dummy with its gate on the bulk, and reports the device of no schematic transistor} -body {
    set specs [lookup::schematic [file join $cases small_schematic.spice]]
    set sorted [lookup::all [mos [file join $cases small_extracted.spice]] $specs {VDD VSS VREF}]
    list [dict map {name found} [dict get $sorted found] {list [dict get $found count] [format %.6g [dict get $found width]]}] \
        [dict get $sorted dummies] [dict get $sorted unmatched]
} -result {{XM1 {2 2e-05} XM2 {1 1e-05}} {{X2 VREF__5 VREF__6 n2__3 VREF__7 sg13_lv_pmos w=10u l=0.5u}} {{X4 AOUT__1 vb__2 VSS__3 VSS__4 sg13_lv_nmos w=1u l=2u}}}

test csa_lookup-3.2 {a summed width 0.95 % over the schematic's is found, 1.05 % over fails, and so does 1.05 % under} -body {
    set spec [lookup::named [lookup::schematic [file join $cases small_schematic.spice]] XM1]
    set text [contents [file join $cases small_extracted.spice]]
    set result {}
    foreach width {10.19u 10.21u 9.79u} {
        set changed [string map [list "VREF__2 sg13_lv_pmos w=10u" "VREF__2 sg13_lv_pmos w=$width"] $text]
        lappend result [message {dict get [lookup::find [dict get [lookup::devices $changed] mos] $spec] count}]
    }
    join $result \n
} -result {no error: 2
lookup: the netlist has 2 fingers of 20.21 um of XM1 (sg13_lv_pmos, d n2 g ain s vref b vref, l 0.5 um), where the schematic gives 2 fingers of 20 um
lookup: the netlist has 2 fingers of 19.79 um of XM1 (sg13_lv_pmos, d n2 g ain s vref b vref, l 0.5 um), where the schematic gives 2 fingers of 20 um}

test csa_lookup-3.3 {fingers 0.9 % longer than the schematic's are found, 1.1 % longer are not} -body {
    set spec [lookup::named [lookup::schematic [file join $cases small_schematic.spice]] XM1]
    set text [contents [file join $cases small_extracted.spice]]
    set result {}
    foreach length {0.5045u 0.5055u} {
        set changed [string map [list "l=0.5u" "l=$length"] $text]
        lappend result [message {dict get [lookup::find [dict get [lookup::devices $changed] mos] $spec] count}]
    }
    join $result \n
} -result {no error: 2
lookup: no transistor of the netlist is XM1 (sg13_lv_pmos, d n2 g ain s vref b vref, l 0.5 um), where the schematic gives 2 fingers of 20 um}

test csa_lookup-3.4 {one finger more than the schematic's at the same summed width fails} -body {
    set spec [lookup::named [lookup::schematic [file join $cases small_schematic.spice]] XM1]
    set text [string map {"w=10u l=0.5u" "w=6.6667u l=0.5u"} [contents [file join $cases small_extracted.spice]]]
    set text [string map {"X3 n2__4" "X5 n2__5 AIN VREF VREF sg13_lv_pmos w=6.6667u l=0.5u\nX3 n2__4"} $text]
    message {lookup::find [dict get [lookup::devices $text] mos] $spec}
} -result {lookup: the netlist has 3 fingers of 20.0001 um of XM1 (sg13_lv_pmos, d n2 g ain s vref b vref, l 0.5 um), where the schematic gives 2 fingers of 20 um}

test csa_lookup-4.1 {a netlist without the net N2 fails, naming both transistors on it} -body {
    set specs [lookup::schematic [file join $cases small_schematic.spice]]
    set text [string map {n2 n3} [contents [file join $cases small_extracted.spice]]]
    message {lookup::all [dict get [lookup::devices $text] mos] $specs}
} -result {lookup: no transistor of the netlist is XM1 (sg13_lv_pmos, d n2 g ain s vref b vref, l 0.5 um), where the schematic gives 2 fingers of 20 um
lookup: no transistor of the netlist is XM2 (sg13_lv_nmos, d n2 g vb s vss b vss, l 2 um), where the schematic gives 1 fingers of 10 um}

test csa_lookup-4.2 {a garbled width, a MOS with three nodes, one without a length, a fractional finger count and an undefined parameter stop} -body {
    set text [contents [file join $cases small_extracted.spice]]
    set result {}
    foreach {from to} {
        "VREF__2 sg13_lv_pmos w=10u" "VREF__2 sg13_lv_pmos w=10q"
        "X0 n2__1 AIN__1 VREF__1 VREF__2" "X0 n2__1 AIN__1 VREF__1"
        "VREF__2 sg13_lv_pmos w=10u l=0.5u" "VREF__2 sg13_lv_pmos w=10u"
        "VREF__2 sg13_lv_pmos w=10u l=0.5u" "VREF__2 sg13_lv_pmos w=10u l=0.5u ng=1.5"
        "VREF__2 sg13_lv_pmos w=10u" "VREF__2 sg13_lv_pmos w={m1_w}"
    } {
        lappend result [message {lookup::devices [string map [list $from $to] $text]}]
    }
    join $result \n
} -result {lookup: X0 (w) takes 10q, which is not a number
lookup: X0 has 3 nodes, not d g s b: X0 n2__1 AIN__1 VREF__1 sg13_lv_pmos w=10u l=0.5u
lookup: X0 gives no l: X0 n2__1 AIN__1 VREF__1 VREF__2 sg13_lv_pmos w=10u
lookup: X0 has ng 1.5, not a whole count: X0 n2__1 AIN__1 VREF__1 VREF__2 sg13_lv_pmos w=10u l=0.5u ng=1.5
lookup: X0 (w) takes {m1_w}, which no .param gives}

test csa_lookup-4.3 {a netlist without the subcircuit csa, a schematic without XM1 and a missing schematic stop} -body {
    list [message {lookup::devices "* nothing\n.end"}] \
        [message {lookup::named [lookup::schematic [file join $here cases loop no_input.spice]] XM1}] \
        [message {lookup::schematic [file join $cases missing.spice]}]
} -result {{lookup: the netlist has no subcircuit csa} {lookup: the schematic has no transistor XM1} {lookup: no schematic missing.spice}}

test csa_lookup-4.4 {two schematic transistors that only differ in their drain and source order cannot be told apart, and a line that matches two stops} -body {
    set one {name XA model sg13_lv_nmos nets {n1 vb vss vss} w 1e-5 l 2e-6 fingers 1}
    set two {name XB model sg13_lv_nmos nets {vss vb n1 vss} w 5e-6 l 2e-6 fingers 1}
    list [message {lookup::schematic [file join $cases twins.spice]}] \
        [message {lookup::classify [dict get [lookup::devices [contents [file join $cases twins.spice]]] mos] [list $one $two]}]
} -result {{lookup: the schematic's XA and XB have the same nets and length, so their fingers cannot be told apart} {lookup: XA matches XA and XB: XA n1 vb VSS VSS sg13_lv_nmos w=10u l=2u ng=1}}

test csa_lookup-5.1 {nodes map to their net before __ in lower case, and numbers take their scale} -body {
    list [lmap node {AIN__3 xo__a_976_0t3 xcore_n1 xcore_n1__2 VSS 0} {lookup::net $node}] \
        [lmap word {10u 0.5U 1meg 2.2p 3e-17 -1n 1e15 25mil} {format %.6g [lookup::number $word]}] \
        [message {lookup::number 1x}] [message {lookup::number u}]
} -result {{ain xo xcore_n1 xcore_n1 vss 0} {1e-05 5e-07 1e+06 2.2e-12 3e-17 -1e-09 1e+15 0.000635} {lookup: 1x is not a number} {lookup: u is not a number}}

test csa_lookup-5.2 {parameters come from the text and the files that it includes, and a missing include stops} -body {
    set text [contents $schematic]
    set params [lookup::parameters $text [file dirname $schematic]]
    list [dict get $params m1_w] [dict get $params xf_ng] [dict exists [lookup::parameters $text] m1_w] \
        [message {lookup::parameters ".include nowhere.spice" $cases}]
} -result {300u 200 0 {lookup: the netlist includes nowhere.spice, which cannot be read}}

cleanupTests
