# Hand check of the mirrors' characterisation benches

package require tcltest
namespace import tcltest::*
configure -verbose pe

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib spice.tcl]
set folder [file join $root build tests mirror_cascoded_bench]
puts "running the mirror benches at mos_tt and 27 C"

# The output current in uA of a bench on its cell's reference netlist
proc output_current {cell} {
    set netlist [file join $::root build cells reference $cell.spice]
    if {![file exists $netlist]} {
        error "$netlist is missing: run make layout"
    }
    set bench [file join $::root benches primitives $cell.sp]
    set deck [spice::deck "$cell bench on the schematic" mos_tt [list $netlist] \
        ".temp 27\n.param vdd=1.2\n[spice::body $bench]"]
    return [spice::figure [spice::run [file join $::folder $cell] $deck] output_current]
}

test mirror_cascoded_bench-1.1 {the 11:1 bias mirror gives 11 times its 6.4 uA, within 2 %} -body {
    set measured [output_current mirror_cascoded_bias]
    puts [format "  output %.3f uA, expected %.3f uA" $measured [expr {11 * 6.4}]]
    spice::compare $measured [expr {11 * 6.4}] 0.02
} -result {within 2.0 %}

test mirror_cascoded_bench-1.2 {the 4:1 pMOS mirror gives 4 times its 2 uA, within 2 %} -body {
    set measured [output_current mirror_cascoded_pmos]
    puts [format "  output %.3f uA, expected %.3f uA" $measured 8.0]
    spice::compare $measured 8.0 0.02
} -result {within 2.0 %}

cleanupTests
