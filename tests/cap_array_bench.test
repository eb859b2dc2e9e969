# Cross-check of the cap_array benches

package require tcltest
namespace import tcltest::*
configure -verbose pe

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib spice.tcl]

set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set folder [file join $root build tests cap_array_bench]
set cells {cap_array_feedback cap_array_integrator cap_array_hold}

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Read one number from a file
proc coefficient {path pattern} {
    if {![regexp -line $pattern [read_file $path] -> value]} {
        error "no match for $pattern in $path"
    }
    return [expr {double($value)}]
}

# Parameters of a cell in the cases file
proc parameters {cell} {
    foreach line [split [read_file [file join $::here cases cap_array.cases]] \n] {
        if {[lindex $line 0] eq $cell} {
            return [lindex $line 1]
        }
    }
    error "$cell is not in tests/cases/cap_array.cases"
}

# Capacitance in fF of a cell's active units from the kit's coefficients
proc hand_value {cell} {
    global models
    set area [coefficient [file join $models cornerCAP.lib] {^\.param cap_carea = (\S+)$}]
    set edge [coefficient [file join $models capacitors_mod.lib] {CJSW=(\S+?)\)}]
    set p [parameters $cell]
    set w [dict get $p w]
    set l [dict get $p l]
    set units [expr {[dict get $p rows] * [dict get $p columns]}]
    return [expr {$units * ($area * $w * $l + $edge * 2 * ($w + $l)) * 1e15}]
}

# Run a cell's bench on its reference netlist at cap_typ and 27 C
proc figures {cell} {
    global root folder figures
    if {[info exists figures($cell)]} {
        return $figures($cell)
    }
    set netlist [file join $root build cells reference $cell.spice]
    if {![file exists $netlist]} {
        error "$netlist is missing: run make layout"
    }
    puts "running the $cell bench on $netlist"
    set bench [file join $root benches primitives $cell.sp]
    set deck [spice::deck "$cell bench on the schematic" mos_tt [list $netlist] \
        ".lib \$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ\n.temp 27\n.param vdd=1.2\n[spice::body $bench]"]
    set output [spice::run [file join $folder $cell] $deck]
    set result {}
    foreach name {capacitance capacitance_ratio} {
        dict set result $name [spice::figure $output $name]
    }
    puts "  $result, hand value [format %.2f [hand_value $cell]] fF"
    set figures($cell) $result
    return $result
}

test cap_array_bench-1.1 {the kit's coefficients are those of the sizing study} -body {
    set core [read_file [file join $root sizing lib core.tcl]]
    regexp -line {variable mim_area (\S+)} $core -> area
    regexp -line {variable mim_edge (\S+)} $core -> edge
    list [expr {[coefficient [file join $models cornerCAP.lib] {^\.param cap_carea = (\S+)$}] == $area}] \
        [expr {[coefficient [file join $models capacitors_mod.lib] {CJSW=(\S+?)\)}] == $edge}]
} -result {1 1}

test cap_array_bench-1.2 {the hand value of Cf's array is 0.2 pF within 0.1 %} -body {
    spice::compare [hand_value cap_array_feedback] 200.0 0.001
} -result {within 0.1 %}

test cap_array_bench-1.3 {the hand value of CG's array is 12 pF within 0.1 %} -body {
    spice::compare [hand_value cap_array_integrator] 12000.0 0.001
} -result {within 0.1 %}

test cap_array_bench-1.4 {the hand value of CH's array is 6 pF within 0.1 %} -body {
    spice::compare [hand_value cap_array_hold] 6000.0 0.001
} -result {within 0.1 %}

set index 0
foreach cell $cells {
    incr index
    test cap_array_bench-2.$index "the $cell bench measures the hand value on the schematic" -body {
        spice::compare [dict get [figures $cell] capacitance] [hand_value $cell] 0.0005
    } -result {within 0.05 %}
    test cap_array_bench-3.$index "the $cell bench's ratio is 1 on the schematic" -body {
        spice::compare [dict get [figures $cell] capacitance_ratio] 1.0 0.0005
    } -result {within 0.05 %}
}

cleanupTests
