# Tests of cap_array, run inside Magic

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose pe

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells cap_array.tcl]
set scratch [file join $root build tests cap_array]
source [file join $root tests lib cells.tcl]
cells::bind cap_array
file delete -force $scratch

proc reference_text {cell} {
    return [read_file [draw::reference [file join $::scratch $cell] $cell]]
}

proc layout_text {cell} {
    return [read_file [file join $::scratch $cell $cell.mag]]
}

set small {w 4 l 5 rows 2 columns 3}

# Missing parameters
foreach key {w l rows columns} {
    test cap_array-missing_$key "a missing $key is refused" -body {
        refused missing_$key [dict remove $small $key] "*'$key' is missing*"
    } -result refused
}

# Parameters that are not numbers
test cap_array-w_not_number {w must be a number} -body {
    refused w_text [dict replace $small w ten] "*w must be a number*"
} -result refused
test cap_array-l_with_suffix {l takes no unit suffix} -body {
    refused l_suffix [dict replace $small l 5u] "*l must be a number*"
} -result refused
test cap_array-rows_fraction {rows must be whole} -body {
    refused rows_fraction [dict replace $small rows 1.5] "*rows must be a whole number*"
} -result refused
test cap_array-columns_text {columns must be a number} -body {
    refused columns_text [dict replace $small columns four] "*columns must be a whole number*"
} -result refused

# Lower limits, just past and just inside
test cap_array-w_below {w under 3.72 um is refused} -body {
    refused w_below [dict replace $small w 3.715] "*below the minimum of 3.72*"
} -result refused
test cap_array-w_at_minimum {w of 3.72 um is drawn} -body {
    drawn w_minimum [dict replace $small w 3.72]
} -result drawn
test cap_array-l_below {l under 3.72 um is refused} -body {
    refused l_below [dict replace $small l 3.715] "*below the minimum of 3.72*"
} -result refused
test cap_array-l_at_minimum {l of 3.72 um is drawn} -body {
    drawn l_minimum [dict replace $small l 3.72]
} -result drawn
test cap_array-rows_below {no row is refused} -body {
    refused rows_below [dict replace $small rows 0] "*below the minimum of 1*"
} -result refused
test cap_array-rows_at_minimum {one row is drawn} -body {
    drawn rows_minimum [dict replace $small rows 1]
} -result drawn
test cap_array-columns_below {no column is refused} -body {
    refused columns_below [dict replace $small columns 0] "*below the minimum of 1*"
} -result refused
test cap_array-columns_at_minimum {one column is drawn} -body {
    drawn columns_minimum [dict replace $small columns 1]
} -result drawn

# Upper limits, just past and just inside
test cap_array-w_above {w over 75 um is refused} -body {
    refused w_above [dict replace $small w 75.005] "*above the maximum of 75.0*"
} -result refused
test cap_array-w_at_maximum {w of 75 um is drawn} -body {
    drawn w_maximum [dict replace $small w 75]
} -result drawn
test cap_array-l_above {l over 75 um is refused} -body {
    refused l_above [dict replace $small l 75.005] "*above the maximum of 75.0*"
} -result refused
test cap_array-l_at_maximum {l of 75 um is drawn} -body {
    drawn l_maximum [dict replace $small l 75]
} -result drawn
test cap_array-rows_above {17 rows are refused} -body {
    refused rows_above [dict replace $small rows 17] "*above the maximum of 16*"
} -result refused
test cap_array-rows_at_maximum {16 rows are drawn} -body {
    drawn rows_maximum [dict replace $small rows 16]
} -result drawn
test cap_array-columns_above {17 columns are refused} -body {
    refused columns_above [dict replace $small columns 17] "*above the maximum of 16*"
} -result refused
test cap_array-columns_at_maximum {16 columns are drawn} -body {
    drawn columns_maximum [dict replace $small columns 16]
} -result drawn

# MIM area of the whole array, ring included (MIM.gR)
test cap_array-area_above {32 units of 75 um by 72.835 um are refused} -body {
    refused area_above {w 75 l 72.835 rows 6 columns 2} "*above the maximum of 174800 um2 (MIM.gR)*"
} -result refused
test cap_array-area_at_maximum {32 units of 75 um by 72.83 um are drawn} -body {
    drawn area_maximum {w 75 l 72.83 rows 6 columns 2}
} -result drawn
test cap_array-area_without_ring {the same array without the ring counts only its own units} -body {
    drawn area_bare {w 75 l 72.835 rows 6 columns 2 ring 0}
} -result drawn

# Other wrong input
test cap_array-ring_not_flag {ring must be 0 or 1} -body {
    refused ring_two [dict replace $small ring 2] "*ring must be 0 or 1*"
} -result refused
test cap_array-w_off_grid {w off the 5 nm grid is refused} -body {
    refused w_off_grid [dict replace $small w 5.722] "*off the 0.005 um grid*"
} -result refused
test cap_array-unknown_key {an unknown parameter is refused} -body {
    refused unknown_key [dict replace $small m 2] "*unknown parameter 'm'*"
} -result refused
test cap_array-garbled_dict {an odd parameter list is refused} -body {
    refused garbled {w 4 l} "*must be a dict*"
} -result refused
test cap_array-cell_name_digit {a cell name must start with a letter} -body {
    refused 1cell $small "*cell name '1cell'*"
} -result refused
test cap_array-cell_name_twice {a cell drawn twice in one session is refused} -body {
    drawn twice $small
    set outdir [file join $scratch twice_again]
    set refused [catch {cap_array twice $small $outdir} message]
    list $refused [string match "*exists already*" $message] [file exists $outdir]
} -result {1 1 0}

# Netlist built from the parameters
test cap_array-netlist_ports {the subcircuit has ports PLUS MINUS} -body {
    drawn netlist_ring $small
    regexp -line {^\.subckt netlist_ring PLUS MINUS$} [reference_text netlist_ring]
} -result 1
test cap_array-netlist_units {one cap_cmim a unit between the ports, with no m} -body {
    regexp -all -line {^XC\d+ PLUS MINUS cap_cmim w=4u l=5u$} [reference_text netlist_ring]
} -result 6
test cap_array-netlist_dummies {the ring's 14 dummies have both plates on MINUS} -body {
    regexp -all -line {^XDUMMY\d+ MINUS MINUS cap_cmim w=4u l=5u$} [reference_text netlist_ring]
} -result 14
test cap_array-netlist_no_ring {ring 0 leaves the dummies out} -body {
    drawn netlist_bare [dict replace $small ring 0]
    set text [reference_text netlist_bare]
    list [regexp -all -line {^XC\d+ PLUS MINUS cap_cmim } $text] [regexp -all -line {^XDUMMY} $text]
} -result {6 0}
test cap_array-netlist_no_m {no device line carries m} -body {
    regexp -nocase {\sm=} [reference_text netlist_ring]
} -result 0

# Extraction beside the layout
proc extracted {cell} {
    set folder [file join $::scratch $cell]
    set before [reference_text $cell]
    set here [pwd]
    cd $folder
    load $cell
    extract all
    ext2spice lvs
    ext2spice
    cd $here
    set text [read_file [file join $folder $cell.spice]]
    list [regexp -all -line {^X\S+ PLUS MINUS cap_cmim l=5u w=4u$} $text] \
        [regexp -all -line {^X\S+ MINUS MINUS cap_cmim l=5u w=4u$} $text] \
        [regexp -all -line {^X} $text] [expr {[reference_text $cell] eq $before}]
}
test cap_array-extracted_ring {Magic extracts six units between the ports and 14 dummies shorted to MINUS, and leaves the reference netlist alone} -body {
    extracted netlist_ring
} -result {6 14 20 1}
test cap_array-extracted_no_ring {without the ring Magic extracts the six units alone} -body {
    extracted netlist_bare
} -result {6 0 6 1}

# Layout: ports and layers
test cap_array-layout_ports {PLUS is labelled on TopMetal1 and MINUS on Metal5} -body {
    set found {}
    foreach {line layer name} [regexp -all -inline -line {^rlabel (\S+) .* (PLUS|MINUS)$} [layout_text netlist_ring]] {
        lappend found $name $layer
    }
    lsort -stride 2 $found
} -result {MINUS metal5 PLUS metal6}
test cap_array-layout_port_order {port indices follow PLUS MINUS} -body {
    set order {}
    foreach {line index} [regexp -all -inline -line {^port (\d+) } [layout_text netlist_ring]] {
        lappend order $index
    }
    set order
} -result {1 2}
test cap_array-layout_above_metal5 {nothing is drawn below Metal5} -body {
    set layers {}
    foreach {line layer} [regexp -all -inline -line {^<< (\S+) >>$} [layout_text netlist_ring]] {
        if {$layer ni {checkpaint labels end}} {
            lappend layers $layer
        }
    }
    lsort $layers
} -result {metal5 metal6 mimcap mimcapcontact via5}
test cap_array-layout_no_ring_ties {without the ring no TopVia1 ties a plate to MINUS} -body {
    regexp {<< via5 >>} [layout_text netlist_bare]
} -result 0

cleanupTests
