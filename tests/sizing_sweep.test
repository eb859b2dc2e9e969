# Tests of the device sweeps, with the tables checked against second simulations

package require tcltest
namespace import tcltest::*
configure -verbose pe

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach library {reference corners runner sweep tables} {
    source [file join $root sizing lib $library.tcl]
}
source [file join $here lib spice.tcl]
set cases [file join $here cases sizing]
set folder [file join $root build tests sizing_sweep]
set spiceinit [file join $root build spiceinit]
set tt {name tt process tt vdd 1.2 temp 27}
puts "running sizing sweep tests in $folder"

# Sweep one nMOS and one pMOS of L 2 um at tt, two at a time, once
proc swept {} {
    global folder spiceinit tt swept_tables
    if {[info exists swept_tables]} {
        return $swept_tables
    }
    file delete -force $folder
    file mkdir [file join $folder tables]
    set jobs {}
    foreach job [sizing::sweep::jobs [list $tt] $folder] {
        if {[dict get $job meta l] == 2} {
            lappend jobs $job
        }
    }
    puts "  sweeping [llength $jobs] devices"
    set failures [sizing::sweep::run_all $jobs 2 $spiceinit]
    if {[llength $failures] > 0} {
        error "sweeps failed: $failures"
    }
    set swept_tables {}
    foreach type {sg13_lv_nmos sg13_lv_pmos} {
        dict set swept_tables $type [sizing::table::get $folder $type 2 tt]
    }
    return $swept_tables
}

# Row of a table at grid voltages
proc grid_row {table vds vgs} {
    sizing::table::at_vgs $table $vds $vgs
}

# Deck of one pMOS of the swept size at a bias, with a body
proc pmos_deck {title vgs vds body} {
    spice::deck $title mos_tt {} [join [list ".temp 27" \
        "Vg 0 g dc $vgs ac 1" "Vd 0 d dc $vds" \
        "Xdut d g 0 0 sg13_lv_pmos w=10u l=2u ng=1" $body ".end"] \n]
}

test sizing_sweep-1.1 {every device, length and corner has its own run folder} -body {
    set corners [sizing::corners::read [file join $root signoff csa.limits.toml]]
    set jobs [sizing::sweep::jobs $corners /tmp/sizing]
    set folders {}
    foreach job $jobs {
        lappend folders [dict get $job folder]
    }
    list [llength $jobs] [llength [lsort -unique $folders]]
} -result {140 140}

test sizing_sweep-1.2 {the pMOS deck drives the gate and drain below its source} -body {
    set deck [sizing::sweep::deck sg13_lv_pmos 0.5 {name ss_hot process ss vdd 1.2 temp 85}]
    list [regexp {mos_ss\n\.temp 85\n} $deck] [regexp {\nVgate 0 g 0\n} $deck] \
        [regexp {\nVdrain 0 d 0.6\n} $deck] [regexp {sg13_lv_pmos w=10u l=0.5u ng=1} $deck]
} -result {1 1 1 1}

test sizing_sweep-1.3 {a device type the kit does not have stops} -body {
    sizing::sweep::deck nokit 0.5 $tt
} -returnCodes error -result {sizing: no sweep for device type nokit}

test sizing_sweep-2.1 {a good sweep output becomes a table that loads} -body {
    set table [file join $root build tests sizing_convert.tbl]
    file mkdir [file dirname $table]
    sizing::sweep::convert [file join $cases sweep.txt] sg13_lv_nmos \
        {type sg13_lv_nmos l 1 w 10 corner tt points 2} $table
    set loaded [sizing::table::load $table]
    list [dict keys [dict get $loaded slices]] [llength [dict get $loaded columns]]
} -result {0.0500 19}

test sizing_sweep-2.2 {a missing, garbled, short, shifted or foreign sweep output stops} -body {
    set messages {}
    set table [file join $root build tests sizing_convert_bad.tbl]
    foreach name {missing.txt sweep_nan.txt sweep_short_line.txt sweep_shifted.txt sweep_wrong_header.txt} {
        catch {sizing::sweep::convert [file join $cases $name] sg13_lv_nmos \
            {type sg13_lv_nmos l 1 w 10 corner tt points 2} $table} message
        lappend messages [regsub {'v-sweep .*'} [string map [list "$cases/" ""] $message] {'...'}]
    }
    lappend messages [file exists $table]
    join $messages \n
} -result {sizing: the sweep wrote no missing.txt
sizing: line 3 of sweep_nan.txt has the value '-nan'
sizing: line 3 of sweep_short_line.txt has 19 fields, not 20
sizing: line 3 of sweep_shifted.txt has VGS 2.0000000e-02 at the swept 1.0000000e-02
sizing: sweep_wrong_header.txt has the header '...'
0}

test sizing_sweep-2.3 {a sweep output with fewer rows than the sweep's points stops} -body {
    sizing::sweep::convert [file join $cases sweep.txt] sg13_lv_nmos \
        {type sg13_lv_nmos l 1 w 10 corner tt points 3} [file join $root build tests sizing_rows.tbl]
} -returnCodes error -match glob -result {*sweep.txt has 2 rows, not 3}

test sizing_sweep-3.1 {a sweep whose ngspice run fails is returned as a failure} -body {
    set job [dict create name broken type sg13_lv_nmos meta {points 1} finish sizing::sweep::finish \
        deck "* broken\nXdut d g 0 0 no_such_device\n.control\nop\n.endc\n.end" \
        folder [file join $folder broken] table [file join $folder broken.tbl]]
    set failures [sizing::sweep::run_all [list $job] 1 $spiceinit]
    list [llength $failures] [string match {sizing: ngspice reported an error*} [lindex $failures 0]]
} -result {1 1}

test sizing_sweep-3.2 {a missing simulator, start-up file or worker count stops} -body {
    set messages {}
    set saved $sizing::runner::ngspice
    set sizing::runner::ngspice no_such_ngspice
    catch {sizing::sweep::run_all {} 1 $spiceinit} message
    lappend messages $message
    set sizing::runner::ngspice $saved
    catch {sizing::sweep::run_all {} 1 /no/spiceinit} message
    lappend messages $message
    catch {sizing::sweep::run_all {} 0 $spiceinit} message
    lappend messages $message
    join $messages \n
} -result {sizing: no_such_ngspice is not on the PATH
sizing: /no/spiceinit is missing: run make build/spiceinit
sizing: the number of workers must be a positive integer, not '0'}

test sizing_sweep-4.1 {weak-inversion gm/ID lies within 10 % of 1/(n kT/q), n = 1 + gmb/gm} -body {
    set results {}
    foreach type {sg13_lv_nmos sg13_lv_pmos} {
        set point [sizing::table::at_density [dict get [swept] $type] 0.6 1e-3]
        set n [expr {1.0 + [dict get $point gmb] / [dict get $point gm]}]
        set hand [expr {1.0 / ($n * [sizing::reference::thermal_voltage 27])}]
        set gm_id [expr {[dict get $point gm] / [dict get $point id]}]
        puts [format "  %s: gm/ID %.2f 1/V, hand value %.2f 1/V at n %.3f" $type $gm_id $hand $n]
        lappend results [spice::compare $gm_id $hand 0.10]
    }
    set results
} -result {{within 10.0 %} {within 10.0 %}}

test sizing_sweep-4.2 {gm agrees with the slope of the drain current over VGS} -body {
    set table [dict get [swept] sg13_lv_pmos]
    set point [grid_row $table 0.6 0.5]
    set slope [expr {([dict get [grid_row $table 0.6 0.51] id] - [dict get [grid_row $table 0.6 0.49] id]) / 0.02}]
    spice::compare [dict get $point gm] $slope 0.02
} -result {within 2.0 %}

test sizing_sweep-4.3 {gds agrees with the slope of the drain current over VDS} -body {
    set table [dict get [swept] sg13_lv_pmos]
    set point [grid_row $table 0.6 0.5]
    set slope [expr {([dict get [grid_row $table 0.65 0.5] id] - [dict get [grid_row $table 0.55 0.5] id]) / 0.1}]
    spice::compare [dict get $point gds] $slope 0.05
} -result {within 5.0 %}

test sizing_sweep-4.4 {the gate capacitance with overlaps agrees with an AC simulation} -body {
    set point [grid_row [dict get [swept] sg13_lv_pmos] 0.6 0.5]
    set table_value [expr {[dict get $point cgg] + [dict get $point cgsol] + [dict get $point cgdol]}]
    set output [spice::run [file join $folder ac] [pmos_deck "gate capacitance" 0.5 0.6 \
        ".control\nac lin 1 1e6 1e6\nlet cin = -imag(i(vg)) / (2 * pi * 1e6)\nprint cin\n.endc"]]
    set simulated [spice::figure $output cin]
    puts [format "  gate capacitance: table %.4g F, AC %.4g F" $table_value $simulated]
    spice::compare $table_value $simulated 0.02
} -result {within 2.0 %}

test sizing_sweep-4.5 {sid and sfl agree with the drain current noise of .noise at 1 Hz and 10 MHz} -body {
    set point [grid_row [dict get [swept] sg13_lv_pmos] 0.6 0.5]
    set output [spice::run [file join $folder noise] [pmos_deck "drain current noise" 0.5 0.6 \
        "H1 out 0 Vd 1\n.control\nnoise v(out) vg dec 1 1 1e9\nsetplot noise1\nlet low = onoise_spectrum\[0\]\nlet high = onoise_spectrum\[7\]\nprint low high\n.endc"]]
    set results {}
    foreach name {low high} frequency {1.0 1e7} {
        set expected [expr {sqrt([dict get $point sid] + [dict get $point sfl] / $frequency)}]
        set simulated [spice::figure $output $name]
        puts [format "  drain noise at %g Hz: table %.4g A/rtHz, .noise %.4g A/rtHz" $frequency $expected $simulated]
        lappend results [spice::compare $expected $simulated 0.03]
    }
    set results
} -result {{within 3.0 %} {within 3.0 %}}

cleanupTests
