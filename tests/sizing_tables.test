# Tests of the table reader and its lookups

package require tcltest
namespace import tcltest::*
configure -verbose pe

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach library {corners runner sweep tables report folded} {
    source [file join $root sizing lib $library.tcl]
}
set cases [file join $here cases sizing]
set small [sizing::table::load [file join $cases small.tbl]]
puts "running sizing table tests on [file join $cases small.tbl]"

proc rounded {point names} {
    set result {}
    foreach name $names {
        lappend result [format %.4g [dict get $point $name]]
    }
    return $result
}

test sizing_tables-1.1 {a table is read into slices by drain voltage} -body {
    list [dict keys [dict get $small slices]] [llength [dict get $small slices 0.3000]]
} -result {{0.3000 0.6000} 4}

test sizing_tables-1.2 {a missing, garbled, short, headless or incomplete table stops} -body {
    set messages {}
    foreach name {missing.tbl garbled.tbl nan.tbl short.tbl no_header.tbl no_column.tbl} {
        catch {sizing::table::load [file join $cases $name]} message
        lappend messages [string map [list "$cases/" ""] $message]
    }
    join $messages \n
} -result {sizing: missing table missing.tbl (run make sizing)
sizing: line 5 of garbled.tbl has the value '1e-6x'
sizing: line 6 of nan.tbl has the value 'nan'
sizing: short.tbl has 7 rows, not 8
sizing: no_header.tbl has no table header
sizing: no_column.tbl has no column sfl}

test sizing_tables-2.1 {density is interpolated on a log scale, with currents geometric and voltages linear} -body {
    rounded [sizing::table::at_density $small 0.3 [expr {sqrt(0.01 * 0.1)}]] {vgs id gm vdsat}
} -result {0.25 3.162e-07 7.483e-06 0.1}

test sizing_tables-2.2 {a density outside the sweep stops, above and below} -body {
    set messages {}
    foreach density {1.0 1e-4} {
        catch {sizing::table::at_density $small 0.3 $density} message
        lappend messages [regsub { of .*$} $message ""]
    }
    set messages
} -result {{sizing: density 1.0 lies above the swept range} {sizing: density 1e-4 lies below the swept range}}

test sizing_tables-3.1 {gm/ID is interpolated on a log scale between its rows, and met exactly} -body {
    set first [sizing::table::at_gm_id $small 0.3 24]
    set second [sizing::table::at_gm_id $small 0.3 29]
    list [rounded $first vgs] [format %.4g [expr {[dict get $first gm] / [dict get $first id]}]] \
        [rounded $second vgs]
} -result {0.2458 24 0.1491}

test sizing_tables-3.2 {gm/ID is found on the falling branch where it first rises} -body {
    rounded [sizing::table::at_gm_id $small 0.6 27] vgs
} -result 0.226

test sizing_tables-3.3 {a gm/ID above the sweep's highest stops} -body {
    sizing::table::at_gm_id $small 0.6 31
} -returnCodes error -match glob -result {sizing: gm/ID 31 lies above the swept range*}

test sizing_tables-4.1 {a drain voltage between slices blends them} -body {
    rounded [sizing::table::at_vgs $small 0.45 0.3] {id gm vds}
} -result {1.414e-06 2.828e-05 0.45}

test sizing_tables-4.2 {a drain voltage outside the sweep stops} -body {
    sizing::table::at_vgs $small 0.7 0.3
} -returnCodes error -match glob -result {sizing: VDS 0.7 lies outside the swept 0.3000 to 0.6000 V*}

test sizing_tables-5.1 {width for a current at a gm/ID scales with the current} -body {
    list [format %.4g [sizing::table::width_for $small 1e-6 20 0.3]] \
        [format %.4g [sizing::table::width_for $small 2e-6 20 0.3]]
} -result {10 20}

test sizing_tables-5.2 {a device twice as wide at the same density has twice gm and capacitance} -body {
    rounded [sizing::table::device $small 20 2e-6 0.3] {vgs id gm cgg w}
} -result {0.3 2e-06 4e-05 2e-14 20}

test sizing_tables-5.3 {a device of no width stops} -body {
    sizing::table::device $small 0 1e-6 0.3
} -returnCodes error -result {sizing: the width must be positive, not 0}

test sizing_tables-6.1 {worst picks the least and the greatest, with unequal values in both orders} -body {
    list [sizing::report::worst {tt 1 ss_hot 2} min] [sizing::report::worst {tt 2 ss_hot 1} min] \
        [sizing::report::worst {tt 1 ss_hot 2} max] [sizing::report::worst {tt 2 ss_hot 1} max]
} -result {tt ss_hot ss_hot tt}

test sizing_tables-6.2 {worst refuses a garbled or missing value and an unknown sense} -body {
    set messages {}
    foreach {values sense} {{tt 1 ss_hot nan} min {tt 1 ss_hot {}} max {} min {tt 1} least} {
        catch {sizing::report::worst $values $sense} message
        lappend messages $message
    }
    join $messages \n
} -result {sizing: corner ss_hot has the value 'nan'
sizing: corner ss_hot has the value ''
sizing: worst has no values
sizing: worst takes min or max, not least}

test sizing_tables-6.3 {a Markdown row of the wrong length stops} -body {
    sizing::report::table {a b} {{1 2} {3}}
} -returnCodes error -result {sizing: a table row has 1 cells, not 2}

# Five devices of round figures, for the folded cascode's equations
proc device {gm gds} {
    dict create gm $gm gmb 0.0 gds $gds cgg 1e-13 cgsol 1e-14 cgdol 1e-14 \
        cdd 1e-15 cjd 2e-15 css 3e-15 cjs 4e-15
}
set points [dict create M1 [device 1e-3 1e-5] M2 [device 5e-4 1e-5] \
    M3 [device 1e-4 1e-5] M4 [device 1e-4 1e-6] M5 [device 5e-5 1e-6]]

test sizing_tables-7.1 {the folded side, the load and the gain agree with a hand calculation} -body {
    # r1 = r2 = r3 = 100 kOhm, so the folded side is 1e-4 * 1e5 * 5e4 + 1e5 + 5e4 = 650 kOhm;
    # r4 = r5 = 1 MOhm, so the load is 1e-4 * 1e6 * 1e6 + 2e6 = 102 MOhm
    set figures [sizing::folded::figures $points 30e-15]
    list [format %.4g [dict get $figures down]] [format %.4g [dict get $figures up]] \
        [format %.4g [dict get $figures gain]]
} -result {6.5e+05 1.02e+08 645.9}

test sizing_tables-7.2 {node capacitances and the pole agree with a hand calculation} -body {
    # input 100 + 10 + 10 fF; N2 30 + 2 x (1 + 10 + 2) + (3 + 10 + 4) fF; drains 2 x 13 fF
    set figures [sizing::folded::figures $points 30e-15]
    list [format %.4g [dict get $figures input]] [format %.4g [dict get $figures node]] \
        [format %.4g [dict get $figures drains]] [format %.4g [dict get $figures pole]]
} -result {1.2e-13 7.3e-14 2.6e-14 1.37e+09}

test sizing_tables-7.3 {drain voltages follow the node voltages} -body {
    sizing::folded::drain_voltages {vdd 1.2 vref 1.2 n2 0.3 aout 0.6 n1 0.9}
} -result {M1 0.8999999999999999 M2 0.3 M3 0.3 M4 0.30000000000000004 M5 0.29999999999999993}

cleanupTests
