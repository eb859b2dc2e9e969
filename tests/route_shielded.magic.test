# Tests of route_shielded and a hand estimate of its bench, run inside Magic

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose pe

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells route_shielded.tcl]
source [file join $root tests lib spice.tcl]
set scratch [file join $root build tests route_shielded]
source [file join $root tests lib cells.tcl]
cells::bind route_shielded
file delete -force $scratch
file mkdir $scratch
puts "running route_shielded tests in $scratch"

# Limits, just past and just inside
set base {metal 3 length 10}
foreach {key past inside pattern} {
    length 1.995 2 "*below the minimum of 2.0*"
    length 500.005 500 "*above the maximum of 500.0*"
    width 0.295 0.3 "*below the minimum of 0.3*"
    spacing 0.295 0.3 "*below the minimum of 0.3*"
    shield_width 0.295 0.3 "*below the minimum of 0.3*"
    victim 0.295 0.3 "*below the minimum of 0.3*"
    victim 20.005 20 "*above the maximum of 20.0*"
} {
    set name [string map {. _} ${key}_$past]
    test limit_${name}_refused "$key = $past is refused" -body {
        refused $name [dict replace $base $key $past] $pattern
    } -result refused
    set name [string map {. _} ${key}_$inside]
    test limit_${name}_drawn "$key = $inside is drawn" -body {
        lindex [draw_case $name [dict replace $base $key $inside]] 0
    } -result ok
}
test metal_two {the signal on Metal2 is refused} -body {
    refused metal_two [dict replace $base metal 2] "*metal must be 3 or 4*"
} -result refused
test plane_without_shields {a plane without shields is refused} -body {
    refused plane_alone [dict replace $base shields 0 plane 1] "*a plane needs the shields*"
} -result refused

# Ports on metal, from the parameters
test ports_victim {a route with a victim has the ports SIG SHIELD VICTIM on its metal} -body {
    draw_case ports_victim {metal 4 length 10 victim 1}
    set text [read_file [file join $scratch ports_victim ports_victim.mag]]
    list [regexp -line {^\.subckt ports_victim SIG SHIELD VICTIM$} [read_file [draw::reference [file join $scratch ports_victim] ports_victim]]] \
        [regexp -all -line {^rlabel metal4 .* (SIG|SHIELD|VICTIM)$} $text]
} -result {1 3}

# Extract a route and return its netlist's path
proc extracted {cell params} {
    draw_case $cell $params
    set folder [file join $::scratch $cell]
    set here [pwd]
    cd $folder
    load $cell
    extract all
    ext2spice cthresh 0
    ext2spice subcircuit top on
    ext2spice -o $cell.extracted.spice
    cd $here

    # Tie the substrate node to ground, as signoff does
    set path [file join $folder $cell.extracted.spice]
    set text [regsub -all -line {^(C\S+ \S+) sub } [read_file $path] {\1 0 }]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

test bench_hand_estimate {the bare victim's coupling is the kit's Metal3 sidewall 37.679 aF um / (gap - 0.045 um) over 50 um, within 3 %, and the shield takes it to under a tenth} -body {
    # Magic's sidewall model for two Metal3 wires 1.6 um apart
    set expected [expr {37.679 / (1.6 - 0.045) * 50 / 1000.0}]
    set shielded [extracted route_shielded_victim {metal 3 length 50 victim 1}]
    set bare [extracted route_bare_victim {metal 3 length 50 shields 0 plane 0 victim 1}]
    set bench [file join $root benches primitives route_shielded_victim.sp]
    set deck [spice::deck "route_shielded_victim bench on the extracted routes" mos_tt [list $shielded $bare] \
        ".temp 27\n.param vdd=1.2\n[spice::body $bench]"]
    set output [spice::run [file join $scratch bench] $deck]
    set measured [spice::figure $output bare_ff]
    set ratio [spice::figure $output coupling_ratio]
    puts [format "  bare %.4f fF, expected %.4f fF; shielded over bare %.3g" $measured $expected $ratio]
    list [spice::compare $measured $expected 0.03] [expr {$ratio < 0.1}]
} -result {{within 3.0 %} 1}

cleanupTests
