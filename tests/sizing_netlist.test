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

test sizing_netlist-1.1 {a netlist of the block's form gives each device its sizes, kind, role and part, and each capacitor its units} -body {
    set netlist [sizing::netlist::parse [file join $cases netlist_small.spice]]
    set result [list [dict get $netlist name] [file tail [dict get $netlist sizes]]]
    foreach device [dict get $netlist devices] {
        set row [list [dict get $device name] [dict get $device kind]]
        foreach key {type d g s b plus minus w l ng units} {
            if {[dict exists $device $key]} {
                lappend row [dict get $device $key]
            }
        }
        if {[dict exists $device c]} {
            lappend row [format %.4g [expr {[dict get $device c] * 1e15}]]
        }
        lappend row [dict get $device role] [dict get $device part]
        lappend result $row
    }
    lappend result [dict get $netlist nets]
} -result {small_servo netlist_small_sizes.spice {M1 mos sg13_lv_pmos n2 AIN VREF VREF 20 0.5 2 {input FET} xcore} {CF mim AIN AOUT 10.0 10.0 2 303.2 {feedback capacitor} xcore} {RF res rhigh VSS vl vlf 0.5 50 {VL filter resistor} xbias} {M2 mos sg13_lv_nmos AIN fb_x VSS VSS 1.5 2 1 {feedback: sink from AIN} xservo} {fb_x xservo.fb_x}}

test sizing_netlist-1.2 {a sizes file given in place of the included one gives the values} -body {
    set netlist [sizing::netlist::parse [file join $cases netlist_small.spice] [file join $cases netlist_small_sizes_wide.spice]]
    set m1 [lindex [dict get $netlist devices] 0]
    list [dict get $m1 w] [dict get $m1 ng] [file tail [dict get $netlist sizes]] [file tail [dict get $netlist included]]
} -result {40 4 netlist_small_sizes_wide.spice netlist_small_sizes.spice}

test sizing_netlist-1.3 {every departure from the block's form stops, each with its reason} -body {
    set result {}
    foreach name {ports part_ports missing_param hv multiplier literal ideal nodes no_include no_ends no_role no_name nowhere} {
        catch {sizing::netlist::parse [file join $cases netlist_$name.spice]} message
        lappend result [regsub -all {/\S*/} $message {}]
    }
    join $result \n
} -result {sizing: netlist_ports.spice line 23 has the subcircuit csa AIN AOUT VREF VDD VSS IBIAS, not csa AIN AOUT VDD VREF VSS IBIAS
sizing: netlist_part_ports.spice line 13 has the subcircuit csa_bias IBIAS VDD VSS VL VLF VH VHF, not csa_bias IBIAS VDD VSS VL VLF VH VHF VCP
sizing: netlist_small_sizes.spice has no rf_length for RF of netlist_missing_param.spice
sizing: netlist_hv.spice line 20 uses no device of the kit that the block may use: XM2 AIN fb_x VSS VSS sg13_hv_nmos w={m2_w} l={m2_l} ng={m2_ng}
sizing: netlist_multiplier.spice line 20 gives M2 m=2, not a parameter of the sizes file
sizing: netlist_literal.spice line 7 gives M1 w=20u, not a parameter of the sizes file
sizing: netlist_ideal.spice line 15 is not an instance of a kit device: RF VL VLF 1G
sizing: netlist_nodes.spice line 20 gives M2 3 nodes, not 4
sizing: netlist_no_include.spice includes no sizes file
sizing: netlist_no_ends.spice has no whole subcircuit csa
sizing: netlist_no_role.spice line 6 has no comment line above it that names its role
sizing: netlist_no_name.spice does not name its design in parentheses on its first line
sizing: no netlist netlist_nowhere.spice}

test sizing_netlist-1.3b {a part missing, a unit missing, out of order, apart or unlike the others, a count of units that the sizes do not give, a device outside every part, a part joined to the wrong nets and a net that two parts share stop, each with its reason} -body {
    set result {}
    foreach name {no_part no_instance unit_missing unit_order unit_apart unit_nodes unit_params outside top_device instance_nodes shared_net top_net} {
        catch {sizing::netlist::parse [file join $cases netlist_$name.spice]} message
        lappend result [regsub -all {/\S*/} $message {}]
    }
    foreach name {three_units no_units} {
        catch {sizing::netlist::parse [file join $cases netlist_small.spice] [file join $cases netlist_small_sizes_$name.spice]} message
        lappend result [regsub -all {/\S*/} $message {}]
    }
    join $result \n
} -result {sizing: netlist_no_part.spice has no subcircuit csa_bias, the part Xbias of csa
sizing: the subcircuit csa of netlist_no_instance.spice has no instance Xbias of csa_bias
sizing: netlist_unit_missing.spice has XCF3 where the unit XCF2 of CF is due
sizing: netlist_unit_order.spice has XCF2 where the unit XCF1 of CF is due
sizing: netlist_unit_apart.spice has XCF2 apart from the other units of CF
sizing: XCF2 of netlist_unit_nodes.spice has the minus VSS, not AOUT as XCF1
sizing: XCF2 of netlist_unit_params.spice takes cf_w and rf_l, not the width and length of one capacitor
sizing: netlist_outside.spice line 4 is a device outside any part: XM9 vl vl VSS VSS sg13_lv_nmos w={m2_w} l={m2_l} ng={m2_ng}
sizing: netlist_top_device.spice line 28 is a device outside any part: XM9 AIN vl VSS VSS sg13_lv_nmos w={m2_w} l={m2_l} ng={m2_ng}
sizing: netlist_instance_nodes.spice line 25 joins Xbias as IBIAS VDD VSS vlf vl vh vhf vcp csa_bias, not IBIAS VDD VSS vl vlf vh vhf vcp csa_bias
sizing: netlist_shared_net.spice has the net fb_x inside both xcore and xservo
sizing: M2 of netlist_top_net.spice has the net vh inside xservo, a net of csa too
sizing: netlist_small.spice has 2 units of CF, where netlist_small_sizes_three_units.spice gives cf_units=3
sizing: netlist_small_sizes_no_units.spice has no whole number cf_units for CF of netlist_small.spice}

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
            # A capacitor's units are compared by their count and sides
            if {$key in {c length}} continue
            set was [dict get $old $key]
            set is [dict get $new $key]
            # The typed input FET's gate is the port G1, which each bench joins to AIN
            if {$key eq "g" && $was eq "G1"} {
                set was AIN
            }
            if {$key eq "w" && [dict get $old kind] eq "mos"} {
                set was [sizing::core::drawn_width $was [dict get $old ng]]
            }
            if {$key eq "units"} {
                set length [expr {[dict exists $old length] ? [dict get $old length] : ""}]
                set typed_sides [sizing::core::mim_unit [dict get $old c] $was $length]
                set netlist_sides [list [dict get $new w] [dict get $new l]]
                if {$was != $is || $typed_sides ne $netlist_sides} {
                    lappend differences "$name has $was units of $typed_sides against $is of $netlist_sides"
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

test sizing_netlist-3.1 {the loop bench's copy is the netlist's subcircuit flattened, and differs from it only in its name, the port G1 and the input FET's gate} -body {
    set copy [split [sizing::netlist::probed $block] \n]
    set flat [spice::flatten [contents $block] csa]
    set original [concat [list ".subckt csa AIN AOUT VDD VREF VSS IBIAS"] \
        [lmap device $flat {join [concat [list [dict get $device name]] [dict get $device nodes] [dict get $device model] [dict get $device params]]}] \
        [list ".ends csa"]]
    set differences {}
    foreach was $original is $copy {
        if {$was ne $is} {
            lappend differences $is
        }
    }
    list [llength $original] [llength $copy] $differences
} -result {96 96 {{.subckt csa_probed AIN AOUT VDD VREF VSS IBIAS G1} {Xxcore_XM1 n2 G1 VREF VREF sg13_lv_pmos w={m1_w} l={m1_l} ng={m1_ng}} {.ends csa_probed}}}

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

test sizing_netlist-4.5 {the benches of the block's netlist name each device, unit and inner net below its part, and the loop bench's copy by its flat name} -body {
    set design [sizing::netlist::design [small_core regulated] servo]
    set nodeset [join {.nodeset {+ v(aout)=0.62} {+ v(xcore.n2)=0.36} {+ v(xcore.fb_g)=1.0} {+ v(xcore.fb_h)=1.1}
        {+ v(xcore.vlf)=0.32} {+ v(xcore.vhf)=0.76} {+ v(xcore.xcore.n1)=0.97} {+ v(xcore.xbias.vh1)=0.33}
        {+ v(xcore.xbias.xrfl1.dt)=0} {+ v(xcore.xservo.fb_vpb)=0.94}} \n]
    set settings [dict replace [every_setting] nodeset $nodeset names $nodeset]
    set noise [sizing::benches::deck noise $design $tt $settings]
    set loop [sizing::benches::deck loop $design $tt $settings]
    set startup [sizing::benches::deck startup $design $tt $settings]
    set cf [sizing::benches::deck cf $design $tt $settings]
    list [regexp -inline -line {^let n1_state = .*$} $noise] [regexp -inline -line {^let margin_m1 = .*$} $noise] \
        [regexp -all {onoise_r\.xcore\.xservo\.xcg[0-9]+\.r1} $noise] [regexp -all {onoise_r\.xcore\.xservo\.xch[0-9]+\.r1} $noise] \
        [regexp -inline -line {^let n1_state = .*$} $loop] [regexp -inline -line {^let margin_m1 = .*$} $loop] \
        [regexp -all -inline -line {^\+ v\(xcore\.x[a-z_.0-9]+\)=.*$} $loop] \
        [regexp -all -inline -line {^print v\(xcore\.x[^)]*\)} $startup] [regexp -all -inline -line {^Vhold_\S+ \S+} $cf]
} -result {{{let n1_state = v(xcore.xcore.n1)}} {{let margin_m1 = (@n.xcore.xcore.xm1.nsg13_lv_pmos[vds] - @n.xcore.xcore.xm1.nsg13_lv_pmos[vdss]) * 1e3}} 16 6 {{let n1_state = v(xcore.xcore_n1)}} {{let margin_m1 = (@n.xcore.xxcore_xm1.nsg13_lv_pmos[vds] - @n.xcore.xxcore_xm1.nsg13_lv_pmos[vdss]) * 1e3}} {{+ v(xcore.xcore_n1)=0.97} {+ v(xcore.xbias_vh1)=0.33} {+ v(xcore.xxbias_xrfl1.dt)=0} {+ v(xcore.xservo_fb_vpb)=0.94}} {{print v(xcore.xcore.n1)} {print v(xcore.xbias.vh1)} {print v(xcore.xservo.fb_vpb)}} {{Vhold_fb_g xcore.fb_g} {Vhold_fb_h xcore.fb_h} {Vhold_vlf xcore.vlf} {Vhold_vhf xcore.vhf}}}

test sizing_netlist-4.6 {every device of the block's netlist lies in the part that its role names: the DC feedback in the servo, M1 to M7, Cf and CC in the core, the rest in the bias} -body {
    set misplaced {}
    set counts {}
    foreach device [dict get [sizing::netlist::parse $block] devices] {
        set name [dict get $device name]
        if {[string match feedback:* [dict get $device role]]} {
            set part xservo
        } elseif {[regexp {^(M[1-7]|CF|CC)$} $name]} {
            set part xcore
        } else {
            set part xbias
        }
        dict incr counts [dict get $device part]
        if {[dict get $device part] ne $part} {
            lappend misplaced "$name in [dict get $device part]"
        }
    }
    list $counts $misplaced
} -result {{xcore 9 xbias 15 xservo 47} {}}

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
