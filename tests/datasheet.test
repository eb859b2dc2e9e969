# Tests of the datasheet's generator

package require tcltest
namespace import tcltest::*
configure -verbose pe

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root doc datasheet.tcl]
set cases [file join $here cases datasheet]
puts "running datasheet tests"

test datasheet-1.1 {the spec table's rows are read by their columns} -body {
    set rows [datasheet::table [file join $cases table.md]]
    list [llength $rows] [dict get [lindex $rows 0] Worst] [dict get [lindex $rows 1] Status]
} -result {3 350.79 {measured on the schematic (stretch)}}

test datasheet-1.2 {a missing table, a short row and another header stop} -body {
    set result {}
    foreach name {missing.md table_short_row.md table_other_header.md} {
        catch {datasheet::table [file join $cases $name]} message
        lappend result [regsub -all {/\S*/} $message {}]
    }
    join $result \n
} -result {datasheet: no spec table missing.md; run signoff run signoff/csa.toml first
datasheet: a row of table_short_row.md does not have 8 cells: | ENC, CD 5 pF | at most 400 | 350.79 | e | ff_hot cd=5p cl=0.5p | 255.23 | met on the schematic |
datasheet: table_other_header.md does not begin with the header Row, Limit, Worst, Unit, Where, Least, Greatest, Status}

test datasheet-2.1 {the least allowed VREF noise of each hookup is found, in either order} -body {
    set result {}
    foreach name {values.csv values_reversed.csv} {
        set values [datasheet::values [file join $cases $name] vref_allowed_noise]
        lappend result [datasheet::least $values *to_vss=0*] [datasheet::least $values *to_vss=1*]
    }
    set result
} -result {{50.5 {ss_cold cd=5p cl=0.5p to_vss=0}} {3.1523 {ss_cold cd=5p cl=0.5p to_vss=1}} {50.5 {ss_cold cd=5p cl=0.5p to_vss=0}} {3.1523 {ss_cold cd=5p cl=0.5p to_vss=1}}}

test datasheet-2.2 {a garbled value, a missing row and no place of a hookup stop} -body {
    list [catch {datasheet::values [file join $cases values_garbled.csv] vref_allowed_noise} one] [regsub -all {/\S*/} $one {}] \
        [catch {datasheet::values [file join $cases values.csv] vref_absent} two] [regsub -all {/\S*/} $two {}] \
        [catch {datasheet::least {{tt to_vss=0} 51} *to_vss=1*} three] $three
} -result {1 {datasheet: values_garbled.csv gives vref_allowed_noise a value nan at tt cd=5p cl=0.5p to_vss=0} 1 {datasheet: values.csv has no value of vref_absent} 1 {datasheet: no value at a place that matches *to_vss=1*}}

test datasheet-2.3 {the largest VREF gain of each hookup is found, in either order} -body {
    set result {}
    foreach name {values.csv values_reversed.csv} {
        set values [datasheet::values [file join $cases $name] vref_charge]
        lappend result [datasheet::greatest $values *to_vss=0*] [datasheet::greatest $values *to_vss=1*]
    }
    set result
} -result {{329.10412345 {ff_hot cd=5p cl=0.5p to_vss=0}} {5345.7 {ss_cold cd=5p cl=0.5p to_vss=1}} {329.10412345 {ff_hot cd=5p cl=0.5p to_vss=0}} {5345.7 {ss_cold cd=5p cl=0.5p to_vss=1}}}

# The figures of both VREF rows from the test values
proc datasheet_text {table} {
    set values [file join $::cases values.csv]
    return [datasheet::text [datasheet::table [file join $::cases $table]] \
        [datasheet::values $values vref_allowed_noise] [datasheet::values $values vref_charge] \
        "make datasheet" 0a1b2c3]
}

test datasheet-3.1 {the ports table keeps VREF off VDD, names it the detector's return and gives both hookups' allowed noise} -body {
    set text [datasheet_text table.md]
    list [string match "*never joined to VDD*" $text] [string match "*the detector's AC return*" $text] \
        [string match "*at most 50.5 nV/rtHz with the detector returned to VREF*" $text] \
        [string match "*at most 3.15 nV/rtHz with it returned to VSS*" $text] \
        [string match "*`make datasheet` at commit 0a1b2c3*" $text] \
        [string match "*| ENC, CD 5 pF | at most 400 | 350.79 | e | ff_hot cd=5p cl=0.5p | met on the schematic |*" $text]
} -result {1 1 1 1 1 1}

test datasheet-3.2 {each row with no limit becomes two, with the bound of each hookup to five digits and its corner} -body {
    set text [datasheet_text table.md]
    list [string match "*| white noise density on VREF, CD returned to VREF, the least | no limit | 50.5 | nV/rtHz | ss_cold cd=5p cl=0.5p to_vss=0 |*" $text] \
        [string match "*| white noise density on VREF, CD returned to VSS, the least | no limit | 3.1523 | nV/rtHz | ss_cold cd=5p cl=0.5p to_vss=1 |*" $text] \
        [string match "*| gain from VREF to AOUT referred to the input as charge, CD returned to VREF, the largest | no limit | 329.1 | fC/V | ff_hot cd=5p cl=0.5p to_vss=0 |*" $text] \
        [string match "*| gain from VREF to AOUT referred to the input as charge, CD returned to VSS, the largest | no limit | 5345.7 | fC/V | ss_cold cd=5p cl=0.5p to_vss=1 |*" $text] \
        [string match "*| 51.437 |*" $text] [string match "*| 327.26 |*" $text]
} -result {1 1 1 1 0 0}

test datasheet-3.3 {a row with no limit in a unit of neither VREF row stops} -body {
    list [catch {datasheet_text table_other_unit.md} message] $message
} -result {1 {datasheet: a row with no limit has the unit 'nV/Hz', neither nV/rtHz nor fC/V}}

test datasheet-3.4 {the ports table asks for a stiff IBIAS source and warns of AIN's overloads, and the figures give the test charge} -body {
    set text [datasheet_text table.md]
    list [string match "*| IBIAS | input | 6.4 uA into the pin from a source of high output resistance to VDD,*|*" $text] \
        [string match "*| AIN | input |*AIN has no clamp.*past the kit's rating |*" $text] \
        [string match "*## Figures*measured with 4 fC into AIN. A positive charge of several tens of fC*" $text]
} -result {1 1 1}

cleanupTests
