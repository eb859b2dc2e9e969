# Tests of the block's netlist as the sizing study's chosen design

package require tcltest
namespace import tcltest::*
configure -verbose pe

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach library {reference corners runner sweep tables folded report core benches evaluate targets study feedback settle reproduce netlist} {
    source [file join $root sizing lib $library.tcl]
}
source [file join $here lib spice.tcl]
set cases [file join $here cases sizing]
set block [file join $root blocks csa csa.spice]
set tt {name tt process tt vdd 1.2 temp 27}
puts "running tests of the block's netlist $block"

# Text of a file
proc contents {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# A core as the netlist's design takes it: its name, rest and currents
proc small_core {name} {
    return [dict create name $name rest 0.62 currents {input 5.1e-05 cascode 2.56e-05 sink 7.66e-05 booster 2e-06}]
}

# Settings that fill every placeholder of every bench
proc every_setting {} {
    set nodeset [join {.nodeset {+ v(xcore.fb_g)=0.5} {+ v(xcore.fb_h)=0.5} {+ v(xcore.vlf)=0.3}
        {+ v(xcore.vhf)=0.7} {+ v(aout)=0.62}} \n]
    return [dict create nodeset $nodeset names $nodeset ain 0.8 aout 0.62 cd 5p cl 0.5p \
        span 2e-3 pins {aout 0.62} leak 1e-9 return vref]
}

test sizing_netlist-1.1 {a netlist of the block's form gives each device its sizes, kind and role} -body {
    set netlist [sizing::netlist::parse [file join $cases netlist_small.spice]]
    set result [list [dict get $netlist name] [file tail [dict get $netlist sizes]]]
    foreach device [dict get $netlist devices] {
        set row [list [dict get $device name] [dict get $device kind]]
        foreach key {type d g s b plus minus w l ng} {
            if {[dict exists $device $key]} {
                lappend row [dict get $device $key]
            }
        }
        if {[dict exists $device c]} {
            lappend row [format %.4g [expr {[dict get $device c] * 1e15}]]
        }
        lappend row [dict get $device role]
        lappend result $row
    }
    set result
} -result {small_servo netlist_small_sizes.spice {M1 mos sg13_lv_pmos n2 AIN VREF VREF 20 0.5 2 {input FET}} {M2 mos sg13_lv_nmos AIN IBIAS VSS VSS 1.5 2 1 {feedback: sink from AIN}} {RF res rhigh VSS n2 AOUT 0.5 50 {VL filter resistor}} {CF mim AIN AOUT 151.6 {feedback capacitor}}}

test sizing_netlist-1.2 {a sizes file given in place of the included one gives the values} -body {
    set netlist [sizing::netlist::parse [file join $cases netlist_small.spice] [file join $cases netlist_small_sizes_wide.spice]]
    set m1 [lindex [dict get $netlist devices] 0]
    list [dict get $m1 w] [dict get $m1 ng] [file tail [dict get $netlist sizes]] [file tail [dict get $netlist included]]
} -result {40 4 netlist_small_sizes_wide.spice netlist_small_sizes.spice}

test sizing_netlist-1.3 {every departure from the block's form stops, each with its reason} -body {
    set result {}
    foreach name {ports missing_param hv multiplier literal ideal nodes no_include no_ends no_role no_name nowhere} {
        catch {sizing::netlist::parse [file join $cases netlist_$name.spice]} message
        lappend result [regsub -all {/\S*/} $message {}]
    }
    join $result \n
} -result {sizing: netlist_ports.spice line 5 has the subcircuit csa AIN AOUT VREF VDD VSS IBIAS, not csa AIN AOUT VDD VREF VSS IBIAS
sizing: netlist_small_sizes.spice has no rf_length for RF of netlist_missing_param.spice
sizing: netlist_hv.spice line 9 uses no device of the kit that the block may use: XM2 AIN IBIAS VSS VSS sg13_hv_nmos w={m2_w} l={m2_l} ng={m2_ng}
sizing: netlist_multiplier.spice line 9 gives M2 m=2, not a parameter of the sizes file
sizing: netlist_literal.spice line 7 gives M1 w=20u, not a parameter of the sizes file
sizing: netlist_ideal.spice line 11 is not an instance of a kit device: RF n2 AOUT 1G
sizing: netlist_nodes.spice line 9 gives M2 3 nodes, not 4
sizing: netlist_no_include.spice includes no sizes file
sizing: netlist_no_ends.spice has no whole subcircuit csa
sizing: netlist_no_role.spice line 6 has no comment line above it that names its role
sizing: netlist_no_name.spice does not name its design in parentheses on its first line
sizing: no netlist netlist_nowhere.spice}

test sizing_netlist-1.4 {a garbled or missing sizes file stops} -body {
    set result {}
    foreach name {netlist_sizes_garbled sizes_nowhere} {
        catch {sizing::netlist::parse [file join $cases netlist_small.spice] [file join $cases $name.spice]} message
        lappend result [regsub -all {/\S*/} $message {}]
    }
    set result
} -result {{sizing: netlist_sizes_garbled.spice has a .param m1_w=2O0u that is not a number in um, fF or a count} {sizing: no sizes file sizes_nowhere.spice}}

test sizing_netlist-1.5 {the netlist's design must be the core and candidate that the study chose} -body {
    list [dict get [sizing::netlist::design [small_core small] servo [file join $cases netlist_small.spice]] name] \
        [catch {sizing::netlist::design [small_core long_cascode] servo [file join $cases netlist_small.spice]} message] \
        [regsub -all {/\S*/} $message {}]
} -result {small_servo 1 {sizing: netlist_small.spice is the design small_servo, not long_cascode_servo}}

test sizing_netlist-2.1 {the block's netlist is the regulated core with the servo, its bias filters and no other device} -body {
    set netlist [sizing::netlist::parse $block]
    set kinds {}
    set feedback 0
    set filters 0
    foreach device [dict get $netlist devices] {
        dict incr kinds [dict get $device kind]
        incr feedback [string match feedback:* [dict get $device role]]
        incr filters [string match *filter* [dict get $device role]]
    }
    list [dict get $netlist name] [file tail [dict get $netlist included]] [llength [dict get $netlist devices]] $kinds $feedback $filters
} -result {regulated_servo sizes.spice 71 {mos 54 mim 5 res 12} 47 8}

test sizing_netlist-2.3 {no transistor of the block's netlist has a finger wider than the sizing tables' devices} -body {
    set wide {}
    foreach device [dict get [sizing::netlist::parse $block] devices] {
        if {[dict get $device kind] ne "mos"} continue
        if {[dict get $device w] / [dict get $device ng] > $sizing::core::finger + 1e-9} {
            lappend wide [dict get $device name] [format %.2f [expr {[dict get $device w] / [dict get $device ng]}]]
        }
    }
    set wide
} -result {}

test sizing_netlist-2.2 {the block's netlist holds the devices, nodes, sizes and saturation margin rules that the study's procedures typed for the chosen design} -body {
    set corners [sizing::corners::read [file join $root signoff csa.limits.toml]]
    set chosen [sizing::reproduce::chosen [file join $root blocks csa sizes.spice]]
    set core [sizing::study::design [dict get $chosen alternative] [file join $root build sizing] \
        [sizing::study::names $corners] [dict get $chosen choices]]
    set typed [sizing::feedback::with $core [dict get $chosen candidate]]
    set netlist [sizing::netlist::design $core [dict get $chosen candidate]]
    set differences {}
    if {[llength [dict get $typed devices]] != [llength [dict get $netlist devices]]} {
        lappend differences "[llength [dict get $typed devices]] devices typed, [llength [dict get $netlist devices]] in the netlist"
    }
    foreach old [dict get $typed devices] new [dict get $netlist devices] {
        set name [dict get $old name]
        foreach key [dict keys $old] {
            set was [dict get $old $key]
            set is [dict get $new $key]
            # The typed input FET's gate is the port G1, which each bench joins to AIN
            if {$key eq "g" && $was eq "G1"} {
                set was AIN
            }
            if {$key eq "w" && [dict get $old kind] eq "mos"} {
                set was [sizing::core::drawn_width $was [dict get $old ng]]
            }
            if {$key eq "c"} {
                set was [sizing::core::mim_side $was]
                set is [sizing::core::mim_side $is]
                # The typed side is rounded to 1 nm
                if {abs($was - $is) > 0.0006} {
                    lappend differences "$name side $was against $is"
                }
                continue
            }
            if {$key eq "role"} {
                set typed_rule [expr {[dict get $old kind] eq "mos" ? [sizing::core::margin_rule $typed $name] : ""}]
                set netlist_rule [expr {[dict get $old kind] eq "mos" ? [sizing::core::margin_rule $netlist $name] : ""}]
                if {[sizing::core::feedback_device $typed $name] != [sizing::core::feedback_device $netlist $name]
                        || $typed_rule ne $netlist_rule} {
                    lappend differences "$name is '$was' against '$is'"
                }
                continue
            }
            if {[string is double -strict $was] && [string is double -strict $is]} {
                if {abs($was - $is) > 1e-9 * abs($was)} {
                    lappend differences "$name $key $was against $is"
                }
            } elseif {$was ne $is} {
                lappend differences "$name $key $was against $is"
            }
        }
    }
    join $differences \n
} -result {}

test sizing_netlist-3.1 {the loop bench's copy differs from the netlist's subcircuit only in its name, the port G1 and the input FET's gate} -body {
    set copy [split [sizing::netlist::probed $block] \n]
    set lines [split [contents $block] \n]
    set first [lsearch -glob $lines .subckt*]
    set last [lsearch -glob $lines .ends*]
    set original [lrange $lines $first $last]
    set differences {}
    foreach was $original is $copy {
        if {$was ne $is} {
            lappend differences $is
        }
    }
    list [llength $original] [llength $copy] $differences
} -result {136 136 {{.subckt csa_probed AIN AOUT VDD VREF VSS IBIAS G1} {XM1 n2 G1 VREF VREF sg13_lv_pmos w={m1_w} l={m1_l} ng={m1_ng}} {.ends csa_probed}}}

test sizing_netlist-3.2 {a file without a MOS gate on AIN gives no copy for the loop bench} -body {
    catch {sizing::netlist::probed [file join $cases netlist_small_sizes.spice]} message
    regsub -all {/\S*/} $message {}
} -result {sizing: netlist_small_sizes.spice has no MOS gate on AIN to move to a probe}

test sizing_netlist-4.1 {every bench of the chosen design includes the block's netlist and types no subcircuit of its own} -body {
    set design [sizing::netlist::design [small_core regulated] servo]
    set result {}
    foreach kind {op cf pulse noise psrr vref loop settle deficit startup release sweep start ramp} {
        set deck [sizing::benches::deck $kind $design $tt [every_setting]]
        set subckts [regexp -all -inline -line {^\.subckt \S+} $deck]
        lappend result [list $kind [expr {[string first ".include $block\n" $deck] >= 0}] \
            [string match *csa_core* $deck] $subckts [regexp -inline -line {^Xcore .*$} $deck]]
    }
    join $result \n
} -result {op 1 0 {} {{Xcore ain aout vdd vref 0 ibias csa}}
cf 1 0 {} {{Xcore ain aout vdd vref 0 ibias csa}}
pulse 1 0 {} {{Xcore ain aout vdd vref 0 ibias csa}}
noise 1 0 {} {{Xcore ain aout vdd vref 0 ibias csa}}
psrr 1 0 {} {{Xcore ain aout vdd vref 0 ibias csa}}
vref 1 0 {} {{Xcore ain aout vdd vref 0 ibias csa}}
loop 1 0 {{.subckt csa_probed}} {{Xcore ain aout vdd vref 0 ibias gate csa_probed}}
settle 1 0 {} {{Xcore ain aout vdd vref 0 ibias csa}}
deficit 1 0 {} {{Xcore ain aout vdd vref 0 ibias csa}}
startup 1 0 {} {{Xcore ain aout vdd vref 0 ibias csa}}
release 1 0 {} {{Xcore ain aout vdd vref 0 ibias csa}}
sweep 1 0 {} {{Xcore ain aout vdd vref 0 ibias csa}}
start 1 0 {} {{Xcore ain aout vdd vref 0 ibias csa}}
ramp 1 0 {} {{Xcore ain aout vdd vref 0 ibias csa}}}

test sizing_netlist-4.2 {a rival's bench still types the study's own subcircuit csa_core} -body {
    set design [dict create name ideal rest 0.62 feedback servo holds {} \
        subckt ".subckt csa_core AIN AOUT VDD VREF VSS IBIAS G1\n.ends csa_core"]
    set result {}
    foreach kind {pulse loop} {
        set deck [sizing::benches::deck $kind $design $tt [every_setting]]
        lappend result [string match *csa.spice* $deck] [regexp -inline -line {^Xcore .*$} $deck]
    }
    set result
} -result {0 {{Xcore ain aout vdd vref 0 ibias ain csa_core}} 0 {{Xcore ain aout vdd vref 0 ibias gate csa_core}}}

test sizing_netlist-4.3 {sizes other than the included ones are included after the netlist, so that theirs stand} -body {
    set design [sizing::netlist::design [small_core small] servo [file join $cases netlist_small.spice] \
        [file join $cases netlist_small_sizes_wide.spice]]
    set same [sizing::netlist::design [small_core small] servo [file join $cases netlist_small.spice] \
        [file join $cases netlist_small_sizes.spice]]
    list [regsub -all {/\S*/} [sizing::netlist::includes $design] {}] [regsub -all {/\S*/} [sizing::netlist::includes $same] {}]
} -result {{.include netlist_small.spice
.include netlist_small_sizes_wide.spice} {.include netlist_small.spice}}

test sizing_netlist-4.4 {ngspice keeps the later of two top-level .param lines, which the sizes given after the netlist rely on} -body {
    spice::figure [spice::run [file join $root build tests netlist param_order] [contents [file join $cases param_order.sp]]] kept
} -result 2.0

test sizing_netlist-5.1 {every run of the reproduction with the DC feedback includes the block's netlist, and no run of the core alone does} -body {
    set runs [file join $root build sizing reproduce runs]
    if {![file isdirectory $runs]} {
        error "$runs is missing: run make reproduce"
    }
    set counts {}
    foreach part {feedback core} {
        set with 0
        set without 0
        foreach path [split [exec find [file join $runs $part] -name run.sp] \n] {
            if {[string first ".include $block\n" [contents $path]] >= 0} {
                incr with
            } else {
                incr without
            }
        }
        lappend counts $part [expr {$with > 0}] [expr {$without > 0}]
    }
    set counts
} -result {feedback 1 0 core 0 1}

test sizing_netlist-6.1 {the example bench runs as it stands and repeats the committed report's rest point, supply current and rise time at tt, each printed in its unit} -body {
    set output [exec make -s -C $root csa-example 2>@1]
    set report [contents [file join $root doc sizing.md]]
    set design [sizing::reproduce::row $report [dict get $sizing::reproduce::tables design] tt]
    set feedback [sizing::reproduce::row $report [dict get $sizing::reproduce::tables feedback] {tt {no leakage}}]
    # The step is 4 fC over the 0.2 pF of Cf, less the charge that the efficiency loses
    set step [expr {4e-15 / 0.2e-12 * 1e3 * [dict get $design {Efficiency (%)}] / 100}]
    list [expr {abs([spice::figure_in $output aout_rest V] - [dict get $feedback {AOUT (V)}]) <= 0.002}] \
        [expr {abs([spice::figure_in $output supply_current uA] - [dict get $design {Supply (uA)}]) <= 0.5}] \
        [expr {abs([spice::figure_in $output rise_time ns] - [dict get $design {Rise time (ns)}]) <= 0.3}] \
        [expr {abs([spice::figure_in $output step mV] - $step) <= 0.02 * $step}]
} -result {1 1 1 1}

cleanupTests
