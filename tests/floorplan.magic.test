# Tests of the floorplan's arithmetic, run inside Magic

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose pe

set root [file dirname [file dirname [file normalize [info script]]]]
namespace eval floorplan {variable library 1}
source [file join $root blocks csa floorplan.tcl]
set scratch [file join $root build tests floorplan]
file delete -force $scratch
file mkdir $scratch
puts "running floorplan tests in $scratch"

# Write a file into the scratch folder
proc scratch_file {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

# Read a netlist text with sizes text, and return the error or the devices
proc read_texts {netlist sizes} {
    set netlist_path [scratch_file case.spice $netlist]
    set sizes_path [scratch_file case_sizes.spice $sizes]
    if {[catch {floorplan::read_netlist $netlist_path [floorplan::read_params $sizes_path]} result]} {
        return [list error $result]
    }
    return [list ok $result]
}

# Whether a result is an error whose message matches a pattern
proc stopped {result pattern} {
    if {[lindex $result 0] ne "error"} {
        return "read, not stopped"
    }
    if {![string match $pattern [lindex $result 1]]} {
        return "wrong message: [lindex $result 1]"
    }
    return stopped
}

# Two boxes as equal as Magic's grid draws them
proc same_box {a b} {
    expr {abs([lindex $a 0] - [lindex $b 0]) < 0.0025 && abs([lindex $a 1] - [lindex $b 1]) < 0.0025}
}

set cells [file join $scratch cells]
set sizes {.param m1_w=300u m1_l=0.5u m1_ng=30 r_w=0.5u r_l=600u c_w=5.72u c_l=5.72u}

# Extrapolation in length against drawn cells
test floorplan-1.1 {the box extrapolated to 15 um from 10 um and 20 um is the box drawn at 15 um} -body {
    set short [floorplan::draw_mos sg13_lv_nmos 150 10000 2 $cells]
    set long [floorplan::draw_mos sg13_lv_nmos 150 20000 2 $cells]
    set drawn [floorplan::draw_mos sg13_lv_nmos 150 15000 2 $cells]
    same_box [floorplan::extrapolate 15 $short 10 $long 20] $drawn
} -result 1
test floorplan-1.2 {the box extrapolated to 20 um from 10 um and 15 um is the box drawn at 20 um} -body {
    set short [floorplan::draw_mos sg13_lv_nmos 150 10000 2 $cells]
    set middle [floorplan::draw_mos sg13_lv_nmos 150 15000 2 $cells]
    set drawn [floorplan::draw_mos sg13_lv_nmos 150 20000 2 $cells]
    same_box [floorplan::extrapolate 20 $short 10 $middle 15] $drawn
} -result 1
test floorplan-1.3 {a pMOS of 7 fingers of 0.15 um at 100 um, by hand: 9 gates of 100.44 um, a 0.44 um strip and 0.62 um of n-well by 3.02 um} -body {
    set short [floorplan::draw_mos sg13_lv_pmos 150 10000 7 $cells]
    set long [floorplan::draw_mos sg13_lv_pmos 150 20000 7 $cells]
    floorplan::extrapolate 100 $short 10 $long 20
} -result {905.02 3.02}
test floorplan-1.4 {the gate-pitch rule gives the width of a drawn cell} -body {
    set drawn [floorplan::draw_mos sg13_lv_pmos 1000 4000 3 $cells]
    expr {abs([lindex $drawn 0] - [floorplan::pitch_width sg13_lv_pmos 4.0 5]) < 0.0025}
} -result 1
test floorplan-1.5 {extrapolation from one length twice stops} -body {
    list [catch {floorplan::extrapolate 30 {1 2} 10 {3 4} 10} message] $message
} -result {1 {extrapolation needs two different lengths, got 10 twice}}

# Limits of what mos_fingers draws
set device {name T model sg13_lv_nmos w 0.15 l 20 ng 1}
test floorplan-2.1 {a device of l 20 um is drawn} -body {
    dict get [floorplan::mos_footprint $device $cells] source
} -result drawn
test floorplan-2.2 {a device of l 20.005 um is extrapolated} -body {
    dict get [floorplan::mos_footprint [dict replace $device l 20.005] $cells] source
} -result extrapolated
test floorplan-2.3 {a finger of 15 um is drawn} -body {
    dict get [floorplan::mos_footprint [dict replace $device w 15 l 1] $cells] source
} -result drawn
test floorplan-2.4 {a finger of 15.005 um stops} -body {
    list [catch {floorplan::mos_footprint [dict replace $device w 15.005 l 1] $cells} message] [string match "*outside*" $message]
} -result {1 1}
test floorplan-2.5 {a finger of 0.145 um stops} -body {
    list [catch {floorplan::mos_footprint [dict replace $device w 0.29 ng 2] $cells} message] [string match "*outside*" $message]
} -result {1 1}
test floorplan-2.6 {l of 0.125 um stops} -body {
    list [catch {floorplan::mos_footprint [dict replace $device l 0.125] $cells} message] [string match "*below*" $message]
} -result {1 1}

# Shelves of known boxes, by hand: A 4 x 3 and B 5 x 2 on the first shelf
# of 10 um with 1 um between them, C 6 x 1 on the second, 2 um above
set boxes {{name C w 6 h 1} {name A w 4 h 3} {name B w 5 h 2}}
proc corners {pack} {
    lmap item [dict get $pack placed] {list [dict get $item name] [dict get $item x] [dict get $item y]}
}
test floorplan-3.1 {three boxes on two shelves} -body {
    set pack [floorplan::shelves $boxes 10 1 2]
    list [corners $pack] [dict get $pack w] [dict get $pack h] [dict get $pack gaps] [dict get $pack channels]
} -result {{{A 0.0 0.0} {B 5.0 0.0} {C 0.0 5.0}} 10.0 6.0 3.0 20.0}
test floorplan-3.2 {the same boxes in the other order} -body {
    corners [floorplan::shelves [lreverse $boxes] 10 1 2]
} -result {{A 0.0 0.0} {B 5.0 0.0} {C 0.0 5.0}}
test floorplan-3.3 {a shelf is as high as its tallest box, taller second} -body {
    dict get [floorplan::shelves {{name a w 1 h 2} {name b w 1 h 5}} 10 1 2] h
} -result 5.0
test floorplan-3.4 {a shelf is as high as its tallest box, taller first} -body {
    dict get [floorplan::shelves {{name b w 1 h 5} {name a w 1 h 2}} 10 1 2] h
} -result 5.0
test floorplan-3.5 {a box just wider than the shelf stops} -body {
    list [catch {floorplan::shelves {{name a w 10.01 h 1}} 10 1 2} message] [string match "*wider than the shelf*" $message]
} -result {1 1}
test floorplan-3.6 {a box as wide as the shelf fits} -body {
    dict get [floorplan::shelves {{name a w 10 h 1}} 10 1 2] w
} -result 10.0

# Placement of the block, by hand: the core's ring 10 x 8 at the west,
# a bias box 30 x 2 at the south, a servo box 12 x 5 east of the core
# under an integrator of 6 x 6, at a width of 30 um with the 4 um channel
test floorplan-4.1 {the block's box and the area under the integrator} -body {
    set regions [dict create ring {name ring_block w 10 h 8 part core} \
        bias {{name b w 30 h 2 part bias}} core {} screened {} \
        servo {{name s w 12 h 5 part servo}} over {{name c w 6 h 6 part servo}}]
    set plan [floorplan::place $regions 30]
    set ring [lsearch -inline -index 1 [dict get $plan boxes] ring_block]
    list [dict get $plan w] [dict get $plan h] [dict get $plan area] [dict get $plan hidden] [dict get $ring y]
} -result {30 14.0 420.0 30.0 6.0}
# A device of 4 fingers at 6 um pitch, 30 um wide, in the servo's 16 um:
# two or three rows keep 2 fingers in one row, 18 um, so four rows of 12 um
test floorplan-4.2 {a device wider than its region is folded into rows} -body {
    set regions [dict create ring {name ring_block w 10 h 8 part core} \
        bias {} core {} screened {} over {} \
        servo {{name s w 30 h 1 part servo ng 4 pitch 6}}]
    set plan [floorplan::place $regions 30]
    lmap box [dict get $plan boxes] {expr {[dict get $box name] eq "s" ? [dict get $box w] : [continue]}}
} -result {12.0 12.0 12.0 12.0}
test floorplan-4.3 {a width that leaves no room east of the core stops} -body {
    set regions [dict create ring {name ring_block w 10 h 8 part core} bias {} core {} screened {} servo {} over {}]
    list [catch {floorplan::place $regions 14} message] [string match "*no room east*" $message]
} -result {1 1}

# Folding, by hand: 10 fingers of 9 um pitch in a 100 um box
set long {name X w 100 h 3 ng 10 pitch 9}
test floorplan-5.1 {two rows of 5 fingers fit 60 um} -body {
    lmap row [floorplan::fold $long 60] {list [dict get $row ng] [dict get $row w]}
} -result {{5 55.0} {5 55.0}}
test floorplan-5.2 {three rows of 4, 3 and 3 fingers fit 50 um} -body {
    lmap row [floorplan::fold $long 50] {list [dict get $row ng] [dict get $row w]}
} -result {{4 46.0} {3 37.0} {3 37.0}}
test floorplan-5.3 {a capacitor wider than its region stops} -body {
    list [catch {floorplan::fold {name C w 20 h 20} 10} message] [string match "*cannot be folded*" $message]
} -result {1 1}
test floorplan-5.4 {a one-finger device wider than its region stops} -body {
    list [catch {floorplan::fold {name X w 20 h 1 ng 1 pitch 19} 10} message] [string match "*one finger a row*" $message]
} -result {1 1}

# Resistor strips, by hand: 60 strips of 10 um at 0.68 um pitch
test floorplan-6.1 {600 um of 0.5 um rhigh in strips of 10 um} -body {
    set block [floorplan::strip_block 0.5 600 10]
    list [dict get $block strips] [dict get $block w] [dict get $block h]
} -result {60 41.02 11.22}
test floorplan-6.2 {240 um of 0.5 um rppd in strips of 10 um} -body {
    set block [floorplan::strip_block 0.5 240 10]
    list [dict get $block strips] [dict get $block w] [dict get $block h]
} -result {24 16.54 11.22}
test floorplan-6.3 {a length just past a whole number of strips adds one} -body {
    dict get [floorplan::strip_block 0.5 600.01 10] strips
} -result 61

# Picks of a greatest and a least
test floorplan-7.1 {the most fingers, larger second} -body {
    dict get [floorplan::most_fingers {{name A ng 3} {name B ng 5}}] name
} -result B
test floorplan-7.2 {the most fingers, larger first} -body {
    dict get [floorplan::most_fingers {{name B ng 5} {name A ng 3}}] name
} -result B
test floorplan-7.3 {the least area, smaller second} -body {
    dict get [floorplan::least_area {{w 1 area 30} {w 2 area 20}}] w
} -result 2
test floorplan-7.4 {the least area, smaller first} -body {
    dict get [floorplan::least_area {{w 2 area 20} {w 1 area 30}}] w
} -result 2
test floorplan-7.5 {no candidate stops} -body {
    list [catch {floorplan::least_area {}} message] $message
} -result {1 {no width holds the block}}

# Reading the netlist
test floorplan-8.1 {a transistor, a resistor and a capacitor with their sizes} -body {
    set result [read_texts [join {
        "* input FET"
        "XM1 n2 AIN VREF VREF sg13_lv_pmos w={m1_w} l={m1_l}"
        "+ ng={m1_ng}"
        "* feedback: a resistor"
        "XRR1 a b VSS rppd w={r_w} l=240u"
        "XCF AIN AOUT cap_cmim w={c_w} l={c_l}"} \n] $sizes]
    lmap device [lindex $result 1] {
        list [dict get $device name] [dict get $device model] [dict get $device w] [dict get $device l] \
            [expr {[dict exists $device ng] ? [dict get $device ng] : "-"}] [dict get $device role]
    }
} -result {{M1 sg13_lv_pmos 300.0 0.5 30 {input FET}} {RR1 rppd 0.5 240.0 - {feedback: a resistor}} {CF cap_cmim 5.72 5.72 - {feedback: a resistor}}}
test floorplan-8.2 {a size missing from the sizes stops} -body {
    stopped [read_texts "XM1 n2 AIN VREF VREF sg13_lv_pmos w={m1_w} l={m1_x} ng={m1_ng}" $sizes] "*size m1_x of l is missing*"
} -result stopped
test floorplan-8.3 {a device line with a node too few stops} -body {
    stopped [read_texts "XM1 n2 AIN VREF sg13_lv_pmos w={m1_w} l={m1_l} ng={m1_ng}" $sizes] "*takes 4 nodes, not 3*"
} -result stopped
test floorplan-8.4 {a device line without ng stops} -body {
    stopped [read_texts "XM1 n2 AIN VREF VREF sg13_lv_pmos w={m1_w} l={m1_l}" $sizes] "*no ng=*"
} -result stopped
test floorplan-8.5 {a garbled size stops} -body {
    stopped [read_texts "XM1 n2 AIN VREF VREF sg13_lv_pmos w=3x0u l={m1_l} ng={m1_ng}" $sizes] "*cannot read w=3x0u*"
} -result stopped
test floorplan-8.6 {an empty size stops} -body {
    stopped [read_texts "XM1 n2 AIN VREF VREF sg13_lv_pmos w={m1_w} l= ng={m1_ng}" $sizes] "*cannot read*"
} -result stopped
test floorplan-8.7 {an unknown model stops} -body {
    stopped [read_texts "XM1 n2 AIN VREF VREF sg13_hv_pmos w={m1_w} l={m1_l} ng={m1_ng}" $sizes] "*neither a kit device*"
} -result stopped
test floorplan-8.8 {an element that is not an instance stops} -body {
    stopped [read_texts "R1 a b 1k" $sizes] "*cannot read the element*"
} -result stopped
test floorplan-8.9 {ng of 2.5 stops} -body {
    stopped [read_texts "XM1 n2 AIN VREF VREF sg13_lv_pmos w={m1_w} l={m1_l} ng=2.5" $sizes] "*ng must be a whole number*"
} -result stopped
test floorplan-8.10 {a garbled sizes file stops} -body {
    stopped [read_texts "XM1 n2 AIN VREF VREF sg13_lv_pmos w={m1_w} l={m1_l} ng={m1_ng}" ".param m1_w=30x0u"] "*m1_w*not a number*"
} -result stopped
test floorplan-8.11 {a device named twice stops} -body {
    stopped [read_texts [join {
        "XM1 n2 AIN VREF VREF sg13_lv_pmos w={m1_w} l={m1_l} ng={m1_ng}"
        "XM1 n2 AIN VREF VREF sg13_lv_pmos w={m1_w} l={m1_l} ng={m1_ng}"} \n] $sizes] "*named twice*"
} -result stopped
test floorplan-8.12 {a netlist in parts, with the capacitor as units, reads as the flat one} -body {
    set result [read_texts [join {
        ".subckt csa_servo a b VDD"
        "* feedback: integrator G, to VDD"
        "XCG1 a VDD cap_cmim w=22.31u l=22.31u"
        "XCG2 a VDD cap_cmim w=22.31u l=22.31u"
        "* feedback: rest resistor"
        "XRR1 a b VSS rppd w={r_w} l={r_l}"
        ".ends csa_servo"
        ".subckt csa a b VDD"
        "Xservo a b VDD csa_servo"
        ".ends csa"} \n] $sizes]
    lmap device [lindex $result 1] {list [dict get $device name] [floorplan::part_of $device]}
} -result {{CG1 servo} {CG2 servo} {RR1 servo}}
test floorplan-8.13 {the script stops on a garbled device line before it writes anything} -body {
    set netlist [scratch_file garbled.spice "XM1 n2 AIN VREF sg13_lv_pmos w={m1_w} l={m1_l} ng={m1_ng}"]
    set sizes_path [scratch_file garbled_sizes.spice $sizes]
    set report [file join $root blocks csa floorplan.md]
    set before [expr {[file exists $report] ? [file mtime $report] : 0}]
    set failed [catch {floorplan::main $netlist $sizes_path} message]
    list $failed [string match "*takes 4 nodes*" $message] [expr {([file exists $report] ? [file mtime $report] : 0) == $before}]
} -result {1 1 1}
test floorplan-8.14 {the project's netlist reads, with every capacitor of the units list and the VL chain} -body {
    set devices [floorplan::read_netlist [file join $root blocks csa csa.spice] \
        [floorplan::read_params [file join $root blocks csa sizes.spice]]]
    list [lmap group [floorplan::capacitor_groups $devices] {dict get $group name}] [floorplan::vl_nets $devices]
} -result {{CF CC CG CH CSU} {vl rfl1 rfl2 vlf}}

# Capacitors against the units list
test floorplan-9.1 {a capacitor's unit number is its array's} -body {
    list [floorplan::capacitor_of CG16] [floorplan::capacitor_of CG_3] [floorplan::capacitor_of CSU] [floorplan::capacitor_of CC]
} -result {CG CG CSU CC}
test floorplan-9.2 {a capacitor not in the units list stops} -body {
    list [catch {floorplan::capacitor_of CX1} message] [string match "*no units*" $message]
} -result {1 1}
test floorplan-9.3 {units whose MIM is more than 2 % off the netlist stop} -body {
    set devices {}
    foreach {name w} {CF 11.494 CC 5.72 CG 89.389 CH 63.192 CSU 30} {
        lappend devices [dict create name $name model cap_cmim w $w l $w role "" nodes {a b}]
    }
    list [catch {floorplan::capacitor_groups $devices} message] [string match "*CSU*um2 of MIM*" $message]
} -result {1 1}
test floorplan-9.4 {a capacitor of the units list missing from the netlist stops} -body {
    list [catch {floorplan::capacitor_groups {{name CF model cap_cmim w 11.494 l 11.494 role "" nodes {a b}}}} message] \
        [string match "*no capacitor CC*" $message]
} -result {1 1}

test floorplan-9.5 {capacitors written as repeated units gather into their arrays} -body {
    set devices {}
    foreach {name count w l} {CF 4 5.72 5.72 CC 1 5.72 5.72 CG 16 22.31 22.31 CH 6 33.19 20 CSU 1 25.77 25.77} {
        for {set i 1} {$i <= $count} {incr i} {
            lappend devices [dict create name $name$i model cap_cmim w $w l $l role "" nodes {a b}]
        }
    }
    lmap group [floorplan::capacitor_groups $devices] {
        list [dict get $group name] [format %.1f [dict get $group netlist_mim]]
    }
} -result {{CF 130.9} {CC 32.7} {CG 7963.8} {CH 3982.8} {CSU 664.1}}

# VL chain and the screen
test floorplan-10.1 {a netlist without the VL chain stops} -body {
    list [catch {floorplan::vl_nets {{name M model sg13_lv_nmos nodes {vl vl vss vss}}}} message] [string match "*VL chain*" $message]
} -result {1 1}
test floorplan-10.2 {a device's body on VL does not put it on the chain} -body {
    list [floorplan::touches {model sg13_lv_nmos nodes {a b c vl}} vl] [floorplan::touches {model sg13_lv_nmos nodes {a vl c d}} vl]
} -result {0 1}
test floorplan-10.3 {an integrator over a device on the VL chain's nets stops} -body {
    set plan [dict create screened_top 0 \
        boxes {{name FB0 x 0 y 0 w 10 h 2}} over {{name CG x 5 y 1 w 10 h 10}}]
    list [catch {floorplan::check_screen $plan FB0} message] [string match "*CG lies over FB0*" $message]
} -result {1 1}

cleanupTests
