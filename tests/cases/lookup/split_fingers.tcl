# Finger-split netlists of the preamplifier for the lookup's tests

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
source [file join $root benches csa lookup.tcl]

namespace eval split {
    variable state 20461
    variable ports {AIN AOUT VDD VREF VSS IBIAS}
    # Wire pieces' resistance and the capacitance of some of them to VSS
    variable ohms {0.5 20.0}
    variable farads {5e-17 1e-15}
    variable coupled 0.125
}

# The next number of a fixed sequence in [0, 1), the same on every host
proc split::random {} {
    variable state
    set state [expr {(1103515245 * $state + 12345) % 2147483648}]
    return [expr {$state / 2147483648.0}]
}

# A list in a shuffled but fixed order
proc split::shuffle {items} {
    for {set i [expr {[llength $items] - 1}]} {$i > 0} {incr i -1} {
        set j [expr {int([random] * ($i + 1))}]
        set item [lindex $items $i]
        lset items $i [lindex $items $j]
        lset items $j $item
    }
    return $items
}

# A length in m written in um
proc split::micron {value} {
    return "[format %.6g [expr {$value * 1e6}]]u"
}

# The schematic's kit devices, one line each, with numbers for parameters
proc split::devices {schematic} {
    set handle [open $schematic]
    set text [read $handle]
    close $handle
    set params [lookup::parameters $text [file dirname $schematic]]
    set devices {}
    foreach device [spice::flatten $text csa] {
        set model [dict get $device model]
        set name [lindex [dict get $device path] end]
        if {$model eq ""} {
            error "split: $name of $schematic is no kit device"
        }
        set sizes {}
        foreach word [dict get $device params] {
            regexp {^([a-z]+)=(.+)$} $word -> key value
            dict set sizes $key [lookup::value $value $params $name]
        }
        lappend devices [dict create name $name model $model nodes [dict get $device nodes] sizes $sizes]
    }
    return $devices
}

# The finger lines of every device, each a dict of its schematic name,
# finger, model, nodes and parameters: a MOS as its ng fingers of w/ng,
# drain and source swapped on every second finger
proc split::fingers {devices} {
    set lines {}
    foreach device $devices {
        set sizes [dict get $device sizes]
        set nodes [dict get $device nodes]
        if {![dict exists $sizes ng]} {
            lappend lines [dict create owner [dict get $device name] finger 0 model [dict get $device model] \
                nodes $nodes params [list w=[micron [dict get $sizes w]] l=[micron [dict get $sizes l]]]]
            continue
        }
        set count [expr {round([dict get $sizes ng])}]
        set width [micron [expr {[dict get $sizes w] / $count}]]
        lassign $nodes d g s b
        for {set finger 0} {$finger < $count} {incr finger} {
            set order [expr {$finger % 2 ? [list $s $g $d $b] : [list $d $g $s $b]}]
            lappend lines [dict create owner [dict get $device name] finger $finger model [dict get $device model] \
                nodes $order params [list w=$width l=[micron [dict get $sizes l]]]]
        }
    }
    return $lines
}

# The netlist's lines: the fingers numbered X0, X1, ... in a shuffled
# order, each terminal on a piece NET__k of its own joined to the net's
# bare name by Rw, and Cw from some pieces to VSS. A finger in skip (a
# list of owner and finger) is left out with its pieces.
proc split::netlist {fingers skip} {
    variable ohms
    variable farads
    variable coupled
    set devices {}
    set wires {}
    set couplings {}
    set pieces {}
    set number 0
    foreach line [shuffle $fingers] {
        set kept [expr {[list [dict get $line owner] [dict get $line finger]] ne $skip}]
        set nodes {}
        foreach node [dict get $line nodes] {
            dict incr pieces $node
            set piece "${node}__[dict get $pieces $node]"
            lappend nodes $piece
            set ohm [expr {[lindex $ohms 0] + [random] * ([lindex $ohms 1] - [lindex $ohms 0])}]
            if {$kept} {
                lappend wires "Rw[llength $wires] $node $piece [format %.5g $ohm]"
            }
            if {[random] < $coupled} {
                set farad [expr {[lindex $farads 0] + [random] * ([lindex $farads 1] - [lindex $farads 0])}]
                if {$kept} {
                    lappend couplings "Cw[llength $couplings] $piece VSS [format %.5g $farad]"
                }
            }
        }
        if {$kept} {
            lappend devices [join [concat [list X$number] $nodes [dict get $line model] [dict get $line params]]]
        }
        incr number
    }
    set lines [concat $devices $wires $couplings]
    return $lines
}

# Write one netlist
proc split::write {path title skip} {
    variable ports
    variable state
    global root
    set state 20461
    set fingers [fingers [devices [file join $root blocks csa csa.spice]]]
    set lines [list "* $title" \
        "* Generated by tclsh tests/cases/lookup/split_fingers.tcl from blocks/csa/csa.spice and" \
        "* blocks/csa/sizes.spice; do not edit. Every MOS is split into its single fingers" \
        "* and every net into wire pieces, as Magic writes an extraction with wire resistance." \
        ".subckt csa [join $ports]"]
    lappend lines {*}[netlist $fingers $skip] ".ends csa"
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    puts "wrote [file tail $path]: [llength [lsearch -all -glob $lines {X*}]] devices, [llength [lsearch -all -glob $lines {Rw*}]] wire pieces"
}

split::write [file join $here csa_fingers.spice] "csa split into single fingers, with its nets in pieces" {}
split::write [file join $here csa_fingers_m1_short.spice] \
    "csa split into single fingers, with its nets in pieces and one finger of M1 left out" {XM1 0}
