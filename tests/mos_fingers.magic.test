# Tests of mos_fingers, run inside Magic

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose pe

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells mos_fingers.tcl]
set scratch [file join $root build tests mos_fingers]
source [file join $root tests lib cells.tcl]
cells::bind mos_fingers
file delete -force $scratch

set nmos {type sg13_lv_nmos w 1 l 0.13 fingers 2 dummies 1}

# Missing parameters
foreach key {type w l fingers} {
    test missing_$key "a missing $key is refused" -body {
        refused missing_$key [dict remove $nmos $key] "*'$key' is missing*"
    } -result refused
}

# Parameters that are not numbers
test w_not_number {w must be a number} -body {
    refused w_text [dict replace $nmos w ten] "*w must be a number*"
} -result refused
test l_with_suffix {l takes no unit suffix} -body {
    refused l_suffix [dict replace $nmos l 0.5u] "*l must be a number*"
} -result refused
test fingers_fraction {fingers must be whole} -body {
    refused fingers_fraction [dict replace $nmos fingers 2.5] "*fingers must be a whole number*"
} -result refused
test fingers_text {fingers must be a number} -body {
    refused fingers_text [dict replace $nmos fingers eight] "*fingers must be a whole number*"
} -result refused
test dummies_text {dummies must be a number} -body {
    refused dummies_text [dict replace $nmos dummies one] "*dummies must be a whole number*"
} -result refused

# Lower limits, just past and just inside
test w_below {w under 0.15 um is refused} -body {
    refused w_below [dict replace $nmos w 0.145] "*below the minimum of 0.15*"
} -result refused
test w_at_minimum {w of 0.15 um is drawn} -body {
    drawn w_minimum [dict replace $nmos w 0.15]
} -result drawn
test l_below {l under 0.13 um is refused} -body {
    refused l_below [dict replace $nmos l 0.125] "*below the minimum of 0.13*"
} -result refused
test l_at_minimum {l of 0.13 um is drawn} -body {
    drawn l_minimum [dict replace $nmos l 0.13]
} -result drawn
test fingers_below {no finger is refused} -body {
    refused fingers_below [dict replace $nmos fingers 0] "*below the minimum of 1*"
} -result refused
test fingers_at_minimum {one finger is drawn} -body {
    drawn fingers_minimum [dict replace $nmos fingers 1]
} -result drawn
test dummies_below {negative dummies are refused} -body {
    refused dummies_below [dict replace $nmos dummies -1] "*below the minimum of 0*"
} -result refused
test dummies_at_minimum {no dummy is drawn} -body {
    drawn dummies_minimum [dict replace $nmos dummies 0]
} -result drawn

# Upper limits, just past and just inside
test w_above {w over 15 um is refused} -body {
    refused w_above [dict replace $nmos w 15.005] "*above the maximum of 15.0*"
} -result refused
test w_at_maximum {w of 15 um is drawn} -body {
    drawn w_maximum [dict replace $nmos w 15]
} -result drawn
test l_above {l over 20 um is refused} -body {
    refused l_above [dict replace $nmos l 20.005] "*above the maximum of 20.0*"
} -result refused
test l_at_maximum {l of 20 um is drawn} -body {
    drawn l_maximum [dict replace $nmos l 20]
} -result drawn
test fingers_above {201 fingers are refused} -body {
    refused fingers_above [dict replace $nmos fingers 201] "*above the maximum of 200*"
} -result refused
test fingers_at_maximum {200 fingers are drawn} -body {
    drawn fingers_maximum [dict replace $nmos fingers 200]
} -result drawn
test dummies_above {five dummies are refused} -body {
    refused dummies_above [dict replace $nmos dummies 5] "*above the maximum of 4*"
} -result refused
test dummies_at_maximum {four dummies are drawn} -body {
    drawn dummies_maximum [dict replace $nmos dummies 4]
} -result drawn

# Other wrong input
test type_unknown {an unknown device is refused} -body {
    refused type_unknown [dict replace $nmos type nokit] "*type must be sg13_lv_nmos or sg13_lv_pmos*"
} -result refused
test type_thick_oxide {a thick-oxide device is refused} -body {
    refused type_thick [dict replace $nmos type sg13_hv_nmos] "*type must be*"
} -result refused
test w_off_grid {w off the 5 nm grid is refused} -body {
    refused w_off_grid [dict replace $nmos w 0.152] "*off the 0.005 um grid*"
} -result refused
test ties_not_flag {ties must be 0 or 1} -body {
    refused ties_two [dict replace $nmos ties 2] "*ties must be 0 or 1*"
} -result refused
test unknown_key {an unknown parameter is refused} -body {
    refused unknown_key [dict replace $nmos m 2] "*unknown parameter 'm'*"
} -result refused
test garbled_dict {an odd parameter list is refused} -body {
    refused garbled {type sg13_lv_nmos w} "*must be a dict*"
} -result refused
test cell_name_digit {a cell name must start with a letter} -body {
    refused 1cell $nmos "*cell name '1cell'*"
} -result refused
test cell_name_twice {a cell drawn twice in one session is refused} -body {
    drawn twice $nmos
    set outdir [file join $scratch twice_again]
    set refused [catch {mos_fingers twice $nmos $outdir} message]
    list $refused [string match "*exists already*" $message] [file exists $outdir]
} -result {1 1 0}

# Netlist built from the parameters
test netlist_ports {the subcircuit has ports D G S B} -body {
    drawn netlist_pmos {type sg13_lv_pmos w 2 l 0.5 fingers 3 dummies 2}
    set text [read_file [draw::reference [file join $scratch netlist_pmos] netlist_pmos]]
    regexp -line {^\.subckt netlist_pmos D G S B$} $text
} -result 1
test netlist_fingers {one device a finger, with D G S B} -body {
    set text [read_file [draw::reference [file join $scratch netlist_pmos] netlist_pmos]]
    set active [regexp -all -line {^XM\d+ [DS] G [DS] B sg13_lv_pmos w=2u l=0.5u ng=1$} $text]
    set dummies [regexp -all -line {^XDUMMY\d+ \S+ B \S+ B sg13_lv_pmos w=2u l=0.5u ng=1$} $text]
    list $active $dummies
} -result {3 4}
test netlist_dummies_off {a dummy has its gate and one side on B} -body {
    set text [read_file [draw::reference [file join $scratch netlist_pmos] netlist_pmos]]
    set bad 0
    foreach {line d g s} [regexp -all -inline -line {^XDUMMY\d+ (\S+) (\S+) (\S+) B} $text] {
        if {$g ne "B" || ($d ne "B" && $s ne "B")} {
            incr bad
        }
    }
    set bad
} -result 0
test netlist_drain_source {fingers alternate, so drain strips sit between two fingers} -body {
    drawn alternate {type sg13_lv_nmos w 1 l 0.2 fingers 4 dummies 0}
    set text [read_file [draw::reference [file join $scratch alternate] alternate]]
    regexp -all -line {^XM\d+ D G S B} $text
} -result 4

# Extraction beside the layout leaves the reference netlist alone
test reference_apart {ext2spice in the layout's folder writes its own netlist and leaves the reference netlist unchanged} -body {
    drawn extracted {type sg13_lv_nmos w 1 l 0.2 fingers 2 dummies 1}
    set folder [file join $scratch extracted]
    set before [read_file [draw::reference $folder extracted]]
    set here [pwd]
    cd $folder
    load extracted
    extract all
    ext2spice lvs
    ext2spice
    cd $here
    list [file exists [file join $folder extracted.spice]] [expr {[read_file [draw::reference $folder extracted]] eq $before}]
} -result {1 1}

# Layout: ports, ties and well
test layout_ports {ports D G S B are labelled in order on metal} -body {
    set text [read_file [file join $scratch netlist_pmos netlist_pmos.mag]]
    set found {}
    foreach {line layer name} [regexp -all -inline -line {^rlabel (\S+) .* ([DGSB])$} $text] {
        lappend found $name $layer
    }
    lsort -stride 2 $found
} -result {B metal1 D metal2 G metal1 S metal2}
test layout_port_order {port indices follow D G S B} -body {
    set text [read_file [file join $scratch netlist_pmos netlist_pmos.mag]]
    set order {}
    foreach {line index} [regexp -all -inline -line {^port (\d+) } $text] {
        lappend order $index
    }
    set order
} -result {1 2 3 4}
test layout_pmos_well {a pMOS cell has an n-well and n-well ties} -body {
    set text [read_file [file join $scratch netlist_pmos netlist_pmos.mag]]
    list [regexp {<< nwell >>} $text] [regexp {<< nsubdiffcont >>} $text]
} -result {1 1}
test layout_nmos_ties {an nMOS cell has substrate ties} -body {
    set text [read_file [file join $scratch fingers_minimum fingers_minimum.mag]]
    list [regexp {<< nwell >>} $text] [regexp {<< psubdiffcont >>} $text]
} -result {0 1}
test layout_ties_off {ties 0 leaves out the tie diffusion} -body {
    drawn ties_off [dict replace $nmos ties 0]
    set text [read_file [file join $scratch ties_off ties_off.mag]]
    regexp {<< psubdiffcont >>} $text
} -result 0

# A call without a folder draws into build/own below the working folder,
# which make layout does not empty
test default_folder {a call without a folder writes build/own} -body {
    set here [pwd]
    set work [file join $scratch default_folder]
    file mkdir $work
    cd $work
    set result [catch {mos_fingers default_pair $nmos} message]
    cd $here
    list $result [file exists [file join $work build own default_pair.mag]] \
        [file exists [file join $work build own reference default_pair.spice]] \
        [file exists [file join $work build cells]]
} -result {0 1 1 0}

cleanupTests
