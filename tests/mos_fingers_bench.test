# Cross-check of the mos_fingers_input bench

package require tcltest
namespace import tcltest::*
configure -verbose pe

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib spice.tcl]

set bench [file join $root benches primitives mos_fingers_input.sp]
set kit [file join $here cases mos_fingers_input_kit.sp]
set netlist [file join $root build cells reference mos_fingers_input.spice]
set folder [file join $root build tests mos_fingers_bench]

# Run the bench and the kit device once, at mos_tt and 27 C
proc figures {} {
    global bench kit netlist folder figures
    if {[info exists figures]} {
        return $figures
    }
    if {![file exists $netlist]} {
        error "$netlist is missing: run make layout"
    }

    puts "running the bench on $netlist"
    set deck [spice::deck "mos_fingers_input bench on the schematic" mos_tt \
        [list $netlist] ".temp 27\n.param vdd=1.2\n[spice::body $bench]"]
    set output [spice::run [file join $folder bench] $deck]
    set result {}
    foreach name {drain_current gm_id} {
        dict set result bench $name [spice::figure $output $name]
    }
    puts "  bench: [dict get $result bench]"

    puts "running sg13_lv_pmos w=80u l=0.5u ng=8 at the same bias"
    set deck [spice::deck "mos_fingers_input as one kit device" mos_tt {} \
        ".param vdd=1.2\n[spice::params $bench]\n.temp 27\n[spice::body $kit]"]
    set output [spice::run [file join $folder kit] $deck]
    foreach name {drain_current gm_id} {
        dict set result kit $name [spice::figure $output $name]
    }
    puts "  kit device: [dict get $result kit]"

    set figures $result
    return $figures
}

test mos_fingers_bench-1.1 {a garbled bench output is an error} -body {
    spice::figure "current_ratio = 8.000000e+00\ngm_id = 2.39#8e+01\n" gm_id
} -returnCodes error -match glob -result {*garbled figure gm_id*}

test mos_fingers_bench-2.1 {drain current agrees with the kit device} -body {
    set result [figures]
    spice::compare [dict get $result bench drain_current] \
        [dict get $result kit drain_current] 0.02
} -result {within 2.0 %}

test mos_fingers_bench-2.2 {gm_id agrees with (gm + gds)/id of the kit device} -body {
    set result [figures]
    spice::compare [dict get $result bench gm_id] [dict get $result kit gm_id] 0.02
} -result {within 2.0 %}

cleanupTests
