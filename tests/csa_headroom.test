# Tests of the headroom bench

package require tcltest
namespace import tcltest::*
configure -verbose pe

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches csa headroom.tcl]
set cases [file join $here cases lookup]
set schematic [file join $root blocks csa csa.spice]
set folder [file join $root build tests csa_headroom]
puts "running headroom bench tests in $folder"

if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}

# Text of a file
proc contents {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# The held transistors' finger pairs in a netlist file at a leakage
proc pairs {path leak} {
    global schematic
    return [headroom::fingers [dict get [lookup::devices [contents $path]] mos] [headroom::held $schematic $leak]]
}

# Run signoff's headroom bench at tt with no leakage on a netlist of csa;
# returns the exit status and the run's command log
proc signoff_headroom {name netlist} {
    global root folder
    if {[auto_execok signoff] eq ""} {
        error "signoff is not on the PATH"
    }
    set out [file join $folder $name]
    set here [pwd]
    cd $root
    set status [catch {exec signoff sim signoff/csa.toml headroom --corner tt --schematic --samples 0 \
        --at leak=0 -j 1 -D schematic=$netlist --out $out 2>@1} output options]
    cd $here
    set code 0
    if {$status} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {
            error "headroom: signoff did not run: $output"
        }
    }
    set logs [glob -nocomplain [file join $out spec headroom * command.log]]
    if {[llength $logs] != 1} {
        error "headroom: signoff left [llength $logs] command logs of the headroom bench: $output"
    }
    return [list $code [contents [lindex $logs 0]]]
}

# Run the bench's script as signoff would, with the given environment
proc run_bench {name netlist leak} {
    global folder root
    set run [file join $folder $name]
    file delete -force $run
    file mkdir $run
    set ::env(SIGNOFF_DIR) $run
    set ::env(SIGNOFF_NETLIST) $netlist
    set ::env(SIGNOFF_HEADER) [file join $run header.spice]
    set ::env(SIGNOFF_LEAK) $leak
    set status [catch {exec tclsh [file join $root benches csa headroom.tcl] 2>@1} output]
    unset ::env(SIGNOFF_LEAK)
    return [list $status [string trim [regsub {child process exited abnormally} $output {}]]]
}

test csa_headroom-1.1 {the held transistors are those of the study's margin rule, and the push-pull halves and the sink diode only at the leakage's sign that turns them on} -body {
    set result {}
    foreach leak {0 1e-9 -1e-9} {
        set names [lmap spec [headroom::held $schematic $leak] {dict get $spec name}]
        lappend result [llength $names] [lsearch -all -inline -regexp $names {^X(UG|UH|DK|FLC|FHC|F[0-9]|SUS|SUP)$}]
    }
    lappend result [lsearch -all -inline -glob [lmap spec [headroom::held $schematic 0] {dict get $spec name}] XF*]
} -result {39 {} 41 {XUH XDK} 40 XUG {XFB0 XFBP XFBN1 XFBN XFS XFR}}

test csa_headroom-1.2 {the least of unequal margins is found in either order, the first of equal ones, and none or a garbled margin stops} -body {
    list [headroom::least {{XA 60.5} {XB 55.25} {XC 70}}] [headroom::least {{XC 70} {XB 55.25} {XA 60.5}}] \
        [headroom::least {{XA -3} {XB -3}}] \
        [catch {headroom::least {}} one] $one [catch {headroom::least {{XA 60} {XB nan}}} two] $two
} -result {{XB 55.25} {XB 55.25} {XA -3} 1 {headroom: no margin to compare} 1 {headroom: the margin of XB is nan}}

test csa_headroom-1.3 {the deck reads each finger of the finger-split netlist by its own instance, and each device of the schematic below its part} -body {
    set split [pairs [file join $cases csa_fingers.spice] 0]
    set plain [headroom::fingers [dict get [lookup::devices [contents $schematic] \
        [lookup::parameters [contents $schematic] [file dirname $schematic]]] mos] [headroom::held $schematic 0]]
    set deck [split [headroom::deck header.spice cells.spice 0 $split] \n]
    list [llength $split] [llength [lsearch -all $split {XM1 *}]] [llength $plain] \
        [lsearch -inline -glob $deck "let margin_0 = *"] \
        [lsearch -inline -glob [split [headroom::deck header.spice cells.spice 1e-9 $plain] \n] "let margin_0 = *"] \
        [lsearch -inline -glob $deck "Ileak *"]
} -result {552 30 39 {let margin_0 = (@n.xdut.x1.nsg13_lv_pmos[vds] - @n.xdut.x1.nsg13_lv_pmos[vdss]) * 1e3} {let margin_0 = (@n.xdut.xcore.xm1.nsg13_lv_pmos[vds] - @n.xdut.xcore.xm1.nsg13_lv_pmos[vdss]) * 1e3} {Ileak 0 ain dc 0}}

test csa_headroom-1.4 {a margin that ngspice did not print, printed twice or as nan stops} -body {
    list [catch {headroom::margins "margin_0 = 5.0e+01\nmargin_2 = 1" 3} one] $one \
        [catch {headroom::margins "margin_0 = 5.0e+01\nmargin_0 = 6.0e+01" 1} two] $two \
        [catch {headroom::margins "margin_0 = nan" 1} three] $three \
        [headroom::margins "x\nmargin_1 = -2.5e+00\nmargin_0 = 5.0e+01" 2]
} -result {1 {headroom: ngspice printed no margin_1} 1 {headroom: ngspice printed margin_0 twice} 1 {headroom: ngspice printed margin_0 = nan} {5.0e+01 -2.5e+00}}

test csa_headroom-2.1 {the finger-split netlist with one finger of M1 left out fails, naming M1, before any simulation} -body {
    lassign [run_bench m1_short [file join $cases csa_fingers_m1_short.spice] 0] status output
    list $status $output [file exists [file join $folder m1_short headroom.sp]]
} -result {1 {headroom: the netlist has 29 fingers of 290 um of XM1 (sg13_lv_pmos, d n2 g ain s vref b vref, l 0.5 um), where the schematic gives 30 fingers of 300 um} 0}

test csa_headroom-2.2 {a netlist without the net N2 fails, naming every held transistor on it} -body {
    set path [file join $folder no_n2.spice]
    file mkdir $folder
    set handle [open $path w]
    puts -nonewline $handle [regsub -all -line {\mn2__} [contents [file join $cases csa_fingers.spice]] n3__]
    close $handle
    lassign [run_bench no_n2 $path 0] status output
    list $status [regexp -all -line {^headroom: .*XM[0-9]} $output] [regexp -inline -all {XM[0-9]} $output]
} -result {1 4 {XM1 XM2 XM3 XM6}}

test csa_headroom-2.3 {a garbled leakage and a missing netlist stop} -body {
    lassign [run_bench garbled_leak $schematic 1nA] one_status one
    set ::env(SIGNOFF_NETLIST) [file join $folder nowhere.spice]
    set two_status [catch {exec tclsh [file join $root benches csa headroom.tcl] 2>@1} two]
    unset ::env(SIGNOFF_NETLIST)
    set three_status [catch {exec tclsh [file join $root benches csa headroom.tcl] 2>@1} three]
    set three [string trim [regsub {child process exited abnormally} $three {}]]
    list $one_status $one $two_status [string match {*couldn't open*nowhere.spice*} $two] $three_status $three
} -result {1 {headroom: SIGNOFF_LEAK is 1nA, not a current} 1 1 1 {headroom: SIGNOFF_NETLIST is not set}}

test csa_headroom-3.1 {signoff's bench on the schematic at tt gives XFR's 79.234 mV, as the pulse bench's headroom lines did at a7c3212} -body {
    lassign [signoff_headroom schematic blocks/csa/csa.spice] code log
    regexp {least headroom at (\S+)} $log -> least
    regexp -line {^headroom = (\S+)$} $log -> value
    puts "  $least [format %.6f $value] mV"
    list $code $least [expr {abs($value - 79.234384473) < 1e-3}] [regexp -all -line {^margin of } $log]
} -result {0 XFR 1 39}

test csa_headroom-3.2 {signoff's bench on the finger-split netlist at tt reads 552 fingers, and its least is XFR's within 0.2 mV of the schematic's} -body {
    lassign [signoff_headroom fingers tests/cases/lookup/csa_fingers.spice] code log
    regexp {least headroom at (\S+)} $log -> least
    regexp -line {^headroom = (\S+)$} $log -> value
    puts "  $least [format %.6f $value] mV"
    list $code $least [expr {abs($value - 79.234384473) < 0.2}] [regexp -all -line {^margin of } $log] \
        [regexp -all -line {^matches no transistor} $log]
} -result {0 XFR 1 552 0}

cleanupTests
