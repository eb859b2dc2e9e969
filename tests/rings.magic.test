# Tests of ring_substrate and ring_nwell and of their closed-ring check, run inside Magic

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose pe

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells ring_substrate.tcl]
source [file join $root cells ring_nwell.tcl]
set scratch [file join $root build tests rings]
source [file join $root tests lib cells.tcl]
cells::bind
file delete -force $scratch
file mkdir $scratch
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
puts "running ring tests in $scratch"

# Write the GDS of a loaded cell and run the closed-ring check on it
proc ring_check {cell kind w h} {
    set gds [file join $::scratch $cell.gds]
    load $cell
    gds write $gds
    if {[catch {exec $::python [file join $::root cells check_ring.py] $gds $kind $w $h 2>@1} output]} {
        return "refused: [lindex [split [string trim $output] \n] 0]"
    }
    return [string trim $output]
}

# Limits, just past and just inside
foreach {procedure key past inside pattern} {
    ring_substrate w 0.995 1 "*below the minimum of 1.0*"
    ring_substrate h 500.005 500 "*above the maximum of 500.0*"
    ring_substrate width 0.295 0.3 "*below the minimum of 0.3*"
    ring_substrate width 5.005 5 "*above the maximum of 5.0*"
    ring_nwell w 1.995 2 "*below the minimum of 2.0*"
    ring_nwell h 1.995 2 "*below the minimum of 2.0*"
    ring_nwell width 0.295 0.3 "*below the minimum of 0.3*"
} {
    set base [dict create w 3 h 3]
    set name [string map {. _} ${procedure}_${key}_$past]
    test limit_${name}_refused "$procedure $key = $past is refused" -body {
        refused $procedure $name [dict replace $base $key $past] $pattern
    } -result refused
    set name [string map {. _} ${procedure}_${key}_$inside]
    test limit_${name}_drawn "$procedure $key = $inside is drawn" -body {
        lindex [draw_case $procedure $name [dict replace $base $key $inside]] 0
    } -result ok
}
test missing_h {a ring without its inner height is refused} -body {
    refused ring_substrate no_h {w 3} "*parameter 'h' is missing*"
} -result refused

# Netlist and ports
test substrate_port {the substrate ring's subcircuit has the one port B, labelled on Metal1} -body {
    draw_case ring_substrate port_b {w 3 h 2}
    list [regexp -line {^\.subckt port_b B$} [read_file [draw::reference [file join $scratch port_b] port_b]]] \
        [regexp -line {^rlabel metal1 .* B$} [read_file [file join $scratch port_b port_b.mag]]]
} -result {1 1}
test nwell_port {the n-well ring's subcircuit has the one port W, labelled on Metal1} -body {
    draw_case ring_nwell port_w {w 3 h 2}
    list [regexp -line {^\.subckt port_w W$} [read_file [draw::reference [file join $scratch port_w] port_w]]] \
        [regexp -line {^rlabel metal1 .* W$} [read_file [file join $scratch port_w port_w.mag]]]
} -result {1 1}

# The closed-ring check on drawn rings
test closed_substrate {a substrate ring is one closed ring of diffusion and Metal1 around its inner area} -body {
    draw_case ring_substrate closed_substrate {w 30 h 14 width 0.5}
    ring_check closed_substrate substrate 30 14
} -result {substrate ring closed around 30 by 14 um}
test closed_nwell {an n-well ring is closed, with its well a ring over the diffusion} -body {
    draw_case ring_nwell closed_nwell {w 30 h 14 width 0.5}
    ring_check closed_nwell nwell 30 14
} -result {nwell ring closed around 30 by 14 um}
test inner_too_small {an inner area larger than the hole is refused} -body {
    ring_check closed_substrate substrate 30.01 14
} -match glob -result {refused: check_ring: the hole of the tie diffusion is 30 by 14 um, under the inner 30.01 by 14 um}
test substrate_as_nwell {a substrate ring has no n-well to pass as an n-well ring} -body {
    ring_check closed_substrate nwell 30 14
} -match glob -result {refused: check_ring: the GDS has no layer 31/0 for the n-well}
test open_ring {a ring with a gap cut in one side is refused} -body {
    draw_case ring_substrate open_ring {w 4 h 4}
    load open_ring
    box values 1um 0um 1.5um 0.3um
    erase *
    ring_check open_ring substrate 4 4
} -match glob -result {refused: check_ring: the tie diffusion has 0 holes, not one: the ring is not closed}
test unknown_kind {an unknown kind of ring is refused} -body {
    ring_check closed_substrate deep_nwell 30 14
} -match glob -result {refused: check_ring: no ring kind deep_nwell*}
test garbled_gds {a file that is no GDS is refused} -body {
    set path [file join $scratch garbled.gds]
    set handle [open $path w]
    puts $handle "not a GDS"
    close $handle
    catch {exec $python [file join $root cells check_ring.py] $path substrate 1 1 2>@1} output
    string match "*check_ring: cannot read*" $output
} -result 1

cleanupTests
