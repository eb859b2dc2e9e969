# Tests of the SPICE reader and flattener of the preamplifier's benches

package require tcltest
namespace import tcltest::*
configure -verbose pe

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches csa spice.tcl]
set cases [file join $here cases spice]
puts "running tests of the SPICE flattener on $cases"

# Text of a file
proc contents {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Each device of a flattened subcircuit as one line
proc lines {devices} {
    lmap device $devices {
        join [concat [list [dict get $device name]] [dict get $device nodes] [dict get $device model] [dict get $device params]]
    }
}

test csa_spice-1.1 {the subcircuits of a netlist give their ports and the lines of their bodies} -body {
    set subcircuits [spice::subcircuits [contents [file join $cases nested.spice]]]
    list [dict keys $subcircuits] [dict get $subcircuits pair ports] [dict get $subcircuits pair lines]
} -result {{leg pair csa} {IN OUT VSS} {{Xa IN out_a VSS leg} {Xb in out_b vss leg} {C1 out_a OUT 1p}}}

test csa_spice-1.2 {nested instances are expanded in the netlist's order, inner nets and devices named below their instances, ports joined and ground kept} -body {
    join [lines [spice::flatten [contents [file join $cases nested.spice]] csa]] \n
} -result {Xxp_xa_XM1 AIN xp_out_a xp_xa_mid VSS sg13_lv_nmos w={w1} l=1u ng=1
Rxp_xa_R1 xp_xa_mid 0 1k
Xxp_xb_XM1 AIN xp_out_b xp_xb_mid VSS sg13_lv_nmos w={w1} l=1u ng=1
Rxp_xb_R1 xp_xb_mid 0 1k
Cxp_C1 xp_out_a AOUT 1p
XM2 AOUT IBIAS VSS VSS sg13_lv_nmos w=1u l=1u ng=1}

test csa_spice-1.6 {each flattened device keeps its instance path below the top, as ngspice names it} -body {
    lmap device [spice::flatten [contents [file join $cases nested.spice]] csa] {dict get $device path}
} -result {{Xp Xa XM1} {Xp Xa R1} {Xp Xb XM1} {Xp Xb R1} {Xp C1} XM2}

test csa_spice-1.3 {ports that an instance joins to one net are that net inside, and an inner net stays apart} -body {
    join [lines [spice::flatten [contents [file join $cases joined.spice]] csa]] \n
} -result {Xxd_XD IBIAS IBIAS IBIAS IBIAS sg13_lv_nmos w=1u l=1u ng=1
Xxd_XC IBIAS xd_inner cap_cmim w=5u l=5u
Xxd_XR xd_inner IBIAS IBIAS rhigh w=0.5u l=10u}

test csa_spice-1.4 {a flat extracted netlist keeps its devices, wire pieces and plain elements, its continuation lines joined and its .param lines left out} -body {
    set devices [spice::flatten [contents [file join $cases extracted.spice]] CSA]
    list [join [lines $devices] \n] [lmap device $devices {dict get $device model}]
} -result {{X0 n2__1 AIN__2 VREF VREF sg13_lv_pmos w=10u l=0.5u ng=1
X1 n2__2 AIN VREF VREF sg13_lv_pmos w=10u l=0.5u ng=1
R0 AIN__2 AIN 1.5
C0 AIN__2 VSS 0.2f
R1 n2__1 n2__2 0.8} {sg13_lv_pmos sg13_lv_pmos {} {} {}}}

test csa_spice-1.5 {the block's netlist flattens to its kit devices, every capacitor unit among them, with the probed nets of the top kept} -body {
    set devices [spice::flatten [contents [file join $root blocks csa csa.spice]] csa]
    set models {}
    set nets {}
    foreach device $devices {
        dict incr models [dict get $device model]
        foreach node [dict get $device nodes] {
            dict set nets $node 1
        }
    }
    list [llength $devices] $models [lmap net {n2 g3 fb_g fb_h fb_vgf fb_vrest xcore_n1 xservo_fb_vpb} {dict exists $nets $net}]
} -result {94 {sg13_lv_pmos 20 sg13_lv_nmos 34 cap_cmim 28 rhigh 6 rppd 6} {1 1 1 1 1 1 1 1}}

test csa_spice-2.1 {a missing subcircuit, an instance with a node too few, a subcircuit that calls itself, a parameter passed to a subcircuit and an element that flatten does not read stop} -body {
    set result {}
    foreach name {missing count loop_back passed element} {
        catch {spice::flatten [contents [file join $cases $name.spice]] csa} message
        lappend result $message
    }
    join $result \n
} -result {spice: Xcore of the subcircuit csa calls csa_core, which is neither a subcircuit of the netlist nor a device of the kit
spice: Xh of the subcircuit csa gives half 2 nodes, not 3
spice: Xf of the subcircuit second calls first inside itself
spice: Xu of the subcircuit csa passes parameters, which flatten does not substitute
spice: B1 of the subcircuit csa is an element that flatten does not read}

test csa_spice-2.2 {a continuation of nothing, a subcircuit defined twice, one without .ends and a missing top stop} -body {
    set result {}
    foreach text [list [contents [file join $cases continued.spice]] [contents [file join $cases twice.spice]] \
            ".subckt csa A B\nR1 A B 1k" "* nothing\n.end"] {
        catch {spice::flatten $text csa} message
        lappend result $message
    }
    join $result \n
} -result {spice: line 1 continues no line: + w=1u
spice: the netlist has a second subcircuit csa
spice: the subcircuit csa has no .ends
spice: the netlist has no subcircuit csa}

cleanupTests
