# Tests of mirror_cascoded, run inside Magic

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose pe

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells mirror_cascoded.tcl]
set scratch [file join $root build tests mirror_cascoded]
source [file join $root tests lib cells.tcl]
cells::bind mirror_cascoded
file delete -force $scratch
puts "running mirror_cascoded tests in $scratch"

set nmos {type sg13_lv_nmos w 1 l 0.5 ratio 3 lc 0.5}

# Limits, just past and just inside
foreach {key past inside pattern} {
    w 0.145 0.15 "*below the minimum of 0.15*"
    w 10.005 10 "*above the maximum of 10.0*"
    l 0.125 0.13 "*below the minimum of 0.13*"
    lc 0.125 0.13 "*below the minimum of 0.13*"
    lc 10.005 10 "*above the maximum of 10.0*"
    ratio 0 1 "*below the minimum of 1*"
    ratio 25 24 "*above the maximum of 24*"
    dummies 0 1 "*below the minimum of 1*"
    dummies 5 4 "*above the maximum of 4*"
} {
    set name [string map {. _} ${key}_$past]
    test limit_${name}_refused "$key = $past is refused" -body {
        refused $name [dict replace $nmos $key $past] $pattern
    } -result refused
    set name [string map {. _} ${key}_$inside]
    test limit_${name}_drawn "$key = $inside is drawn" -body {
        drawn $name [dict replace $nmos $key $inside]
    } -result drawn
}

test type_unknown {an unknown device is refused} -body {
    refused type_unknown [dict replace $nmos type sg13_hv_nmos] "*type must be*"
} -result refused
test parameter_missing {a mirror without its cascode length is refused} -body {
    refused no_lc [dict remove $nmos lc] "*parameter 'lc' is missing*"
} -result refused
test ties_not_flag {ties must be 0 or 1} -body {
    refused ties_two [dict replace $nmos ties 2] "*ties must be 0 or 1*"
} -result refused

# Netlist built from the parameters
test netlist_ports {the subcircuit has the ports IN OUT VC S B} -body {
    drawn ratio_five [dict replace $nmos ratio 5]
    regexp -line {^\.subckt ratio_five IN OUT VC S B$} [read_file [draw::reference [file join $scratch ratio_five] ratio_five]]
} -result 1
test netlist_ratio {the output has five times the reference's fingers in both rows} -body {
    set text [read_file [draw::reference [file join $scratch ratio_five] ratio_five]]
    list [regexp -all -line {^XM\d+ (XO \S+ S|S \S+ XO) B } $text] [regexp -all -line {^XM\d+ (XR \S+ S|S \S+ XR) B } $text] \
        [regexp -all -line {^XC\d+ (XO VC OUT|OUT VC XO) B } $text] [regexp -all -line {^XC\d+ (XR VC IN|IN VC XR) B } $text]
} -result {10 2 10 2}
test netlist_gates {the bottom gates are on IN and the cascodes' on VC} -body {
    set text [read_file [draw::reference [file join $scratch ratio_five] ratio_five]]
    list [regexp -all -line {^XM\d+ \S+ IN \S+ B } $text] [regexp -all -line {^XC\d+ \S+ VC \S+ B } $text]
} -result {12 12}
test netlist_isolation {the reference's cascodes share no strip with the outputs': a gate on B stands between} -body {
    set text [read_file [draw::reference [file join $scratch ratio_five] ratio_five]]
    regexp -all -line {^XDUMMY\d+ (XO B XR|XR B XO) B } $text
} -result 2
test netlist_lengths {the bottom devices have l and the cascodes lc} -body {
    drawn lengths [dict replace $nmos l 2 lc 1]
    set text [read_file [draw::reference [file join $scratch lengths] lengths]]
    list [regexp -all -line {^XM\d+ .* l=2u ng=1$} $text] [regexp -all -line {^XC\d+ .* l=1u ng=1$} $text]
} -result {8 8}

# Layout: ports and well
test layout_ports {the ports IN OUT VC S B are labelled in order on metal} -body {
    set text [read_file [file join $scratch ratio_five ratio_five.mag]]
    set found {}
    foreach {line layer name} [regexp -all -inline -line {^rlabel (\S+) .* (IN|OUT|VC|S|B)$} $text] {
        lappend found $name $layer
    }
    set order {}
    foreach {line index} [regexp -all -inline -line {^port (\d+) } $text] {
        lappend order $index
    }
    list $found $order
} -result {{IN metal2 OUT metal2 VC metal1 S metal2 B metal1} {1 2 3 4 5}}
test layout_pmos_well {a pMOS mirror lies in an n-well with n-well ties} -body {
    drawn pmos [dict replace $nmos type sg13_lv_pmos]
    set text [read_file [file join $scratch pmos pmos.mag]]
    list [regexp {<< nwell >>} $text] [regexp {<< nsubdiffcont >>} $text]
} -result {1 1}

cleanupTests
