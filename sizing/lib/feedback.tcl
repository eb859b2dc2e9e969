# Candidates of the DC feedback

namespace eval sizing::feedback {
    # Nodes that a bench with AIN and AOUT driven holds at the operating
    # point: the integrators, whose loop it opens, and the bias filters,
    # without which Newton did not converge there
    variable holds {servo {fb_g fb_h vlf vhf} level_shifted {vlf vhf} krummenacher {fb_dm vlf vhf}}
    variable candidates {
        level_shifted {title "a level-shifted, replica-biased MOS resistor"}
        krummenacher {title "a Krummenacher feedback"}
        servo {title "a signal feedback with a separate slow servo that sources and sinks at AIN"}
    }
    variable here [file join [file dirname [file dirname [file normalize [info script]]]] feedback]
}

# A pMOS or nMOS of the feedback
proc sizing::feedback::mos {name type d g s b w l role} {
    return [sizing::core::mos $name $type $d $g $s $b $w $l 1 "feedback: $role"]
}

# A chain of equal series resistors from one node to another
proc sizing::feedback::resistors {prefix from to count w l role {kind rhigh}} {
    set devices {}
    set previous $from
    for {set i 1} {$i <= $count} {incr i} {
        set next [expr {$i == $count ? $to : "fb_[string tolower $prefix]$i"}]
        lappend devices [sizing::core::res $prefix$i $previous $next $kind $w $l "feedback: $role"]
        set previous $next
    }
    return $devices
}

# A chain of narrow series nMOS from one node to another with one gate
proc sizing::feedback::nchain {prefix from to gate count l role} {
    set devices {}
    set previous $from
    for {set i 1} {$i <= $count} {incr i} {
        set next [expr {$i == $count ? $to : "[string tolower $prefix]$i"}]
        lappend devices [mos $prefix$i sg13_lv_nmos $previous $gate $next VSS 0.15 $l $role]
        set previous $next
    }
    return $devices
}

# The rest reference VREST of the servo, fb_vrest, from one of the
# candidates that the study compares. Neither follows VDD. N2 sits at the
# booster M6's gate-source voltage, which falls from ss -20 C to ff 85 C,
# and AOUT's lowest rest point with M3 in saturation falls with it, while
# the highest falls with VDD.
namespace eval sizing::feedback {
    variable references {
        replica {title "a replica of N2 from VREF: an nMOS sink mirrored from VL draws about 0.5 uA through a pMOS diode on VREF, whose half-size mirror drives about 0.25 uA from VREF into rppd and an nMOS diode near M6's current density, returned to VSS"}
        replica_vh {title "a replica of N2 fed from VDD: a cascoded pMOS source, a sixteenth of M5 and M4, drives about 2 uA into rppd and a copy of M6, returned to VSS"}
    }
    variable rest_reference replica
    # The feedback's own noise in e: the plan's 100 e with 10 % to spare
    variable own_noise_limit 90
}

# The devices of a rest reference
proc sizing::feedback::rest {reference} {
    set p sg13_lv_pmos
    set n sg13_lv_nmos
    switch -- $reference {
        replica {
            # Both pMOS sit on VREF, and the reference draws under 1 uA from
            # it; VDD reaches VREST only through RK's gate, which is
            # referred to VSS. RD sits near N2, and the rppd chain adds a
            # drop whose current rises by about a fifth from ss -20 C to ff
            # 85 C, as M3's VDSsat does.
            set devices [list \
                [mos RK $n fb_rp vl VSS VSS 0.834 4 "rest sink, a thirteenth of MR1"] \
                [mos RP $p fb_rp fb_rp VREF VREF 2 4 "rest mirror diode on VREF"] \
                [mos RS $p fb_vrest fb_rp VREF VREF 1 4 "rest source on VREF, half of the diode"]]
            lappend devices {*}[resistors RR fb_vrest fb_rd 6 0.5 240 "rest resistor" rppd]
            lappend devices [mos RD $n fb_rd fb_rd VSS VSS 0.15 3 "rest diode, near M6's current density"]
            return $devices
        }
        replica_vh {
            # The source's gates are those of M5 and M4, so its current
            # follows the load's, and VDD reaches its drain only through
            # the cascode
            set devices [list \
                [mos RS1 $p fb_rs vhf VDD VDD 5.75 2 "rest source, a sixteenth of M5"] \
                [mos RS2 $p fb_vrest vcp fb_rs VDD 4.72 0.5 "rest source cascode, a sixteenth of M4"]]
            lappend devices {*}[resistors RR fb_vrest fb_rd 2 0.5 94 "rest resistor" rppd]
            lappend devices [mos RD $n fb_rd fb_rd VSS VSS 0.67 1 "rest diode, a copy of M6"]
            return $devices
        }
        default {
            error "sizing: no rest reference $reference"
        }
    }
}

# A design of the core with the servo on a given rest reference
proc sizing::feedback::with_reference {design reference} {
    dict lappend design devices {*}[servo $reference]
    dict set design feedback servo
    dict set design holds [dict get $sizing::feedback::holds servo]
    dict set design name "[dict get $design name]_servo_$reference"
    return $design
}

# Candidate: Mf, a chain of narrow nMOS from AIN to AOUT whose gate a
# replica at about 8 nA on VREST sets, so that Mf carries a ninety-sixth
# of it when AOUT rests on VREST, and a slow servo of two
# integrators. The replica's current is a hundred times Mf's, because a
# step at AOUT drags Mf's gate through the chain's gate capacitance, and
# the charge that Mf lets through while the replica restores the gate
# scales with that ratio. The
# servo's error branches are single fingers whose sources sit on a
# follower of VREST with 200 fingers, so each carries a two-hundredth of
# the follower's current times exp((VGS - VGS_follower) / n UT), pA at
# every corner. G, charged by 9/8 of the reference branch and discharged
# by the AOUT branch, drives a pMOS source into AIN. H, charged by 8/7 of
# the AOUT branch and discharged by the reference branch, sets the current
# of an nMOS mirror that sinks from AIN into a second follower of VREST.
# The ratios leave a dead band of about 9 mV between sourcing and sinking.
# The mirrors' fingers are 100 um long, because at ff 85 C a pMOS carries
# about 1 pA per finger even with no gate voltage, and the branches only
# tens of pA. The sink's diode sits on a third follower of VREST with a
# tenth of the fingers at the same current, about 100 mV below the sink's
# source at 85 C, so that the sink is held below zero gate voltage when H
# is high. With both on one follower the sink carried its own floor of
# about 55 pA at ff 85 C and 1.32 V, which the source had to supply, with
# the shot noise of both. The sink then carries about a tenth of the
# diode's current, so MH has ten fingers: with one, H reached the bottom of
# its range at 85 C and AOUT fell to 0.58 V at +1 nA. CG is 12 pF: at 9 pF
# the source's loop undershot by 6.2 % at -1 nA, ff 85 C and 1.32 V.
# The branches' currents come near their own leakage and fall about
# seven times from ff 85 C to ss -20 C, and at ss -20 C the integrator
# that must leave VDD, G at 1.2 V and H at 1.08 V, slewed about 0.3 V at
# 0.2 to 0.4 V/s, so that AOUT was still 15 to 18 mV from its rest
# after 500 ms. A start-up timer, a mirror of FB_VPB at about 10 to 100
# pA into 1 pF, holds a switch in the error follower's drain open for
# about 6 to 60 ms after the supply comes up: the follower's current,
# about 0.9 to 4 nA, then flows through the error branches, and the
# integrators slew at tens of V/s to the rest. As the timer's node rises,
# the switch hands the current back to the follower. In DC the timer's
# node sits at VDD, so every operating point has the switch closed. At ff
# 85 C the closed switch carries the follower's 4 nA at about 0.1 V, below
# its VDSsat, which costs nothing because the follower stays saturated, so
# it is not held to the margin. The study compares it with the branches on
# the follower's whole current at all times, which is the bias from IBIAS
# that runs them far above their leakage: that loop is about two hundred
# times faster, and its undershoot is several times the demand's (the
# report's start-up section).
# VREST comes from one of the rest references above. A divider of VDD,
# the first design's, passed VDD's ripple through the replica to Mf's
# gate: with the feedback in place the supply rejection was 9.3 dB at ff
# -20 C.
proc sizing::feedback::servo {{reference {}}} {
    variable rest_reference
    if {$reference eq ""} {
        set reference $rest_reference
    }
    set p sg13_lv_pmos
    set n sg13_lv_nmos
    set devices [list \
        [mos FB0 $n fb_vpb vlf VSS VSS 0.15 20 "bias from VL"] \
        [mos FBP $p fb_vpb fb_vpb VDD VDD 10 2 "bias diode"] \
        [mos FBN1 $p fb_vnb fb_vpb VDD VDD 10 2 "bias to the nMOS diode"] \
        [mos FBN $n fb_vnb fb_vnb VSS VSS 1.5 20 "nMOS bias diode"]]

    # Rest reference
    lappend devices {*}[rest $reference]

    # Signal feedback and its replica
    lappend devices [mos FS $p fb_vgf fb_vpb VDD VDD 2 2 "replica current"]
    lappend devices [sizing::core::mos FR $n fb_vgf fb_vgf fb_vrest VSS 1.8 20 12 "feedback: replica of Mf, twelve fingers as narrow as Mf's"]
    lappend devices {*}[nchain F AIN AOUT fb_vgf 8 20 "signal feedback Mf, as a resistor"]

    # Error branches on a follower of VREST
    lappend devices \
        [mos XS2 $n fb_xp fb_vnb VSS VSS 0.15 80 "error follower current"] \
        [sizing::core::mos XF2 $n fb_xd fb_vrest fb_xp VSS 30 30 200 "feedback: error follower"] \
        [mos A1 $n fb_g AOUT fb_xp VSS 0.15 30 "AOUT branch into G"] \
        [mos A2 $n fb_da AOUT fb_xp VSS 0.15 30 "AOUT branch for H"] \
        [mos B1 $n fb_db fb_vrest fb_xp VSS 0.15 30 "reference branch for G"] \
        [mos B2 $n fb_h fb_vrest fb_xp VSS 0.15 30 "reference branch into H"] \
        [sizing::core::mos DA $p fb_da fb_da VDD VDD 1.05 100 7 "feedback: AOUT branch diode"] \
        [sizing::core::mos DB $p fb_db fb_db VDD VDD 1.2 100 8 "feedback: reference branch diode"] \
        [sizing::core::mos UG $p fb_g fb_db VDD VDD 1.35 100 9 "feedback: 9/8 of the reference branch into G, held at -1 nA"] \
        [sizing::core::mos UH $p fb_h fb_da VDD VDD 1.2 100 8 "feedback: 8/7 of the AOUT branch into H, held at +1 nA"] \
        [sizing::core::mim CG VDD fb_g 12e-12 "feedback: integrator G" 16] \
        [sizing::core::mim CH VDD fb_h 6e-12 "feedback: integrator H" 6 20]

    # Start-up: while the timer's capacitor charges, a switch in the error
    # follower's drain is open, so that the follower's whole current flows
    # through the error branches and slews the integrators
    lappend devices \
        [mos SUP $p fb_su fb_vpb VDD VDD 0.15 40 "start-up timer current into CSU, at rest as a resistor to VDD"] \
        [sizing::core::mim CSU fb_su VSS 1e-12 "feedback: start-up timer capacitor"] \
        [mos SUS $n VDD fb_su fb_xd VSS 2 1 "start-up switch of the error follower, open while FB_SU is low, at rest as a resistor"]

    # Source into AIN, and the sink from AIN into a follower of VREST
    lappend devices \
        [mos P $p AIN fb_g VDD VDD 0.3 10 "source into AIN"] \
        [mos XS $n fb_x fb_vnb VSS VSS 1.5 20 "sink follower current"] \
        [sizing::core::mos XF $n VDD fb_vrest fb_x VSS 30 30 200 "feedback: sink follower"] \
        [sizing::core::mos MH $p fb_q fb_h VDD VDD 1.5 20 10 "feedback: sink current from H, ten fingers"] \
        [mos XS4 $n fb_y fb_vnb VSS VSS 1.5 20 "diode follower current"] \
        [sizing::core::mos XF3 $n VDD fb_vrest fb_y VSS 3 30 20 "feedback: diode follower, a tenth of the sink follower's fingers"] \
        [mos DK $n fb_q fb_q fb_y VSS 0.15 40 "sink diode, held at +1 nA"] \
        [mos K $n AIN fb_q fb_x VSS 0.15 40 "sink from AIN"]
    return $devices
}

# The devices of a candidate, from its procedure or from its netlist in sizing/feedback
proc sizing::feedback::devices {candidate} {
    variable here
    if {[info procs $candidate] ne ""} {
        return [$candidate]
    }
    return [from_netlist [file join $here $candidate.sp]]
}

# The devices of a hand-written feedback subcircuit with the ports AIN AOUT
# VDD VSS VLF VHF. Its inner nodes get the prefix fb_ and its devices the
# first letter of the file's name.
proc sizing::feedback::from_netlist {path} {
    if {![file readable $path]} {
        error "sizing: no feedback netlist $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set prefix [string toupper [string index [file rootname [file tail $path]] 0]]
    set ports {AIN AIN AOUT AOUT VDD VDD VSS VSS VLF vlf VHF vhf}
    set devices {}
    set role "feedback"
    foreach line $lines {
        set line [string trim $line]
        if {[regexp {^\*\s*(.*)$} $line -> comment]} {
            set role "feedback: $comment"
            continue
        }
        if {$line eq "" || [string match .* $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set name [string range [lindex $words 0] 1 end]
        set params {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                if {![regexp {^([0-9.eE+-]+)(u?)$} $value -> number unit] || ![string is double -strict $number]} {
                    error "sizing: $path has a value $word that is not a number"
                }
                # Lengths are in um with a u and in m without; a finger count has no unit
                if {$key eq "ng"} {
                    dict set params $key $number
                } else {
                    dict set params $key [expr {$unit eq "u" ? $number : $number * 1e6}]
                }
            }
        }
        set nodes {}
        foreach node [lrange $words 1 end] {
            if {[string match *=* $node]} break
            lappend nodes [expr {[dict exists $ports $node] ? [dict get $ports $node] : "fb_$node"}]
        }
        set model [lindex $nodes end]
        set model [string range $model [expr {[string match fb_* $model] ? 3 : 0}] end]
        set nodes [lrange $nodes 0 end-1]
        switch -- $model {
            sg13_lv_nmos - sg13_lv_pmos {
                lassign $nodes d g s b
                set ng [expr {[dict exists $params ng] ? int([dict get $params ng]) : 1}]
                lappend devices [sizing::core::mos $prefix$name $model $d $g $s $b \
                    [dict get $params w] [dict get $params l] $ng $role]
            }
            rhigh - rppd {
                lassign $nodes plus minus
                lappend devices [sizing::core::res $prefix$name $plus $minus $model \
                    [dict get $params w] [dict get $params l] $role]
            }
            cap_cmim {
                lassign $nodes plus minus
                set w [dict get $params w]
                set l [dict get $params l]
                set c [expr {$sizing::core::mim_area * $w * $l + $sizing::core::mim_edge * 2 * ($w + $l)}]
                lappend devices [sizing::core::mim $prefix$name $plus $minus $c $role]
            }
            default {
                error "sizing: $path has a device $model that the sizing script does not know"
            }
        }
    }
    if {[llength $devices] == 0} {
        error "sizing: $path holds no device"
    }
    return $devices
}

# A design of the core with a feedback in place of the analysis-only servo
proc sizing::feedback::with {design candidate} {
    dict lappend design devices {*}[devices $candidate]
    dict set design feedback $candidate
    dict set design holds [dict get $sizing::feedback::holds $candidate]
    dict set design name "[dict get $design name]_$candidate"
    return $design
}

# Every bench of a design with its feedback at each corner and leakage
# into AIN in A. The leakage's operating point continues from the one
# without leakage. A corner whose runs fail is kept with its reason,
# because a candidate that rails is a finding of the study. Returns leak
# to corner to figures.
proc sizing::feedback::evaluate {candidate_design corners leaks folder workers spiceinit core_seeds {kinds {cf pulse noise settle deficit}}} {
    set candidate [dict get $candidate_design feedback]
    set results {}
    set seeds {}
    # No leakage first, so that the other leakages can continue from it
    set ordered [concat [lmap leak $leaks {expr {$leak == 0 ? $leak : [continue]}}] \
        [lmap leak $leaks {expr {$leak != 0 ? $leak : [continue]}}]]
    foreach leak $ordered {
        set runs [file join $folder $candidate [string map {" " _ + plus - minus} [leak_name $leak]]]
        foreach corner $corners {
            set name [dict get $corner name]
            # Without leakage Newton starts from the core's nodes under the
            # analysis-only servo, because from nothing it found railed points
            set corner_seeds {}
            if {$leak == 0 && [dict exists $core_seeds $name]} {
                dict set corner_seeds $name [core_nodes [dict get $core_seeds $name] $candidate_design]
            }
            if {$leak != 0} {
                if {![dict exists $seeds $name]} {
                    dict set results $leak $name [dict create failed "no operating point without leakage to continue from"]
                    continue
                }
                if {[catch {sweep $candidate_design $corner $leak [dict get $seeds $name] $runs $spiceinit} seed]} {
                    dict set results $leak $name [dict create failed [lindex [split $seed \n] 0]]
                    continue
                }
                dict set corner_seeds $name $seed
            }
            # Without leakage Newton from the core's nodes found railed points
            # at some corners, and from that point's every node the rest
            # point. At ss -20 C and 1.08 V, with the earlier nMOS-chain bias
            # filters, both passes still landed on a point with the bias off
            # and AOUT near 0.31 V (ngspice's pseudo-transient fallback, see
            # sizing/lib/starts.tcl), while the start-up
            # from zero supplies ended at the rest and held it for 5 s. So the
            # rest point is the one that the start-up reaches: its last point
            # is released into an operating point, and the two passes start
            # from that. The first two passes name the nodes, and where the
            # start-up fails their point stands, with the failure recorded.
            set startup {}
            if {$leak == 0} {
                set seed [expr {[dict exists $corner_seeds $name] ? [dict get $corner_seeds $name] : ""}]
                if {[catch {second_guess $candidate_design $corner $seed $runs $spiceinit} seed]} {
                    dict set results $leak $name [dict create failed [lindex [split $seed \n] 0]]
                    continue
                }
                if {[catch {startup $candidate_design $corner $seed $runs $spiceinit} startup]} {
                    puts "  $candidate at $name, start-up: $startup"
                    set startup [dict create failed [lindex [split $startup \n] 0]]
                } elseif {[catch {release $candidate_design $corner [dict get $startup nodeset] $runs $spiceinit} released]} {
                    dict set results $leak $name [dict create failed [lindex [split $released \n] 0]]
                    continue
                } elseif {[catch {second_guess $candidate_design $corner $released \
                        [file join $runs from_startup] $spiceinit} seed]} {
                    dict set results $leak $name [dict create failed [lindex [split $seed \n] 0]]
                    continue
                } else {
                    dict unset startup nodeset
                }
                dict set corner_seeds $name $seed
            }
            if {[catch {sizing::evaluate::run $candidate_design [list $corner] $runs \
                    $workers $spiceinit $kinds {} $leak $corner_seeds} figures]} {
                puts "  $candidate at $name with [leak_name $leak]: $figures"
                dict set results $leak $name [dict create failed [lindex [split $figures \n] 0]]
            } else {
                dict set results $leak $name [dict get $figures $name]
                if {$leak == 0} {
                    dict set seeds $name [dict get $figures $name nodeset]
                    dict set results $leak $name startup $startup
                }
            }
        }
    }
    return $results
}

# The lines of a node set that name the core's own nodes, each as the
# design names it
proc sizing::feedback::core_nodes {nodeset {design {}}} {
    set lines {.nodeset}
    foreach line [split $nodeset \n] {
        if {[regexp {^\+ v\(xcore\.([a-z0-9]+)\)=(.*)$} $line -> node value]} {
            lappend lines "+ v([sizing::benches::net $design $node])=$value"
        }
    }
    return [join $lines \n]
}

# The node set of two operating points in turn, the second started from
# every node of the first
proc sizing::feedback::second_guess {design corner seed folder spiceinit} {
    set prefix "[dict get $design name]_[dict get $corner name]"
    foreach pass {first second} {
        set job [dict create name ${prefix}_$pass quiet 1 corner [dict get $corner name] \
            deck [sizing::benches::deck op $design $corner [dict create nodeset $seed]] \
            folder [file join $folder ${prefix}_$pass] \
            finish [list sizing::evaluate::read_op [sizing::evaluate::state_nodes $design]]]
        lassign [sizing::runner::run_all [list $job] 1 $spiceinit] failures outputs
        if {[llength $failures] > 0} {
            error "sizing: the $pass operating point of $prefix failed: [lindex $failures 0]"
        }
        set seed [dict get $outputs ${prefix}_$pass nodeset]
    }
    return $seed
}

# Ramp the supplies from zero and return where AOUT ends, since when it
# stays within 5 mV of that, and the last point of every node as a node set
proc sizing::feedback::startup {design corner names folder spiceinit} {
    set prefix "[dict get $design name]_[dict get $corner name]"
    set span [dict get $sizing::evaluate::spans startup]
    set job [dict create name ${prefix}_startup quiet 1 corner [dict get $corner name] \
        deck [sizing::benches::deck startup $design $corner [dict create names $names span $span]] \
        folder [file join $folder ${prefix}_startup] finish sizing::feedback::read_startup]
    lassign [sizing::runner::run_all [list $job] 1 $spiceinit] failures outputs
    if {[llength $failures] > 0} {
        error "sizing: the start-up of $prefix failed: [lindex $failures 0]"
    }
    return [dict get $outputs ${prefix}_startup]
}

# The start-up's last point released into an operating point: AOUT is held
# there, and the hold is swept to zero. Holding the integrators as well
# lost the point at ss -20 C and 1.08 V, because their last values lie
# within the dead band, not at a balance of their currents. Returns the
# sweep's last point as a node set.
proc sizing::feedback::release {design corner nodeset folder spiceinit} {
    set prefix "[dict get $design name]_[dict get $corner name]"
    set job [dict create name ${prefix}_release quiet 1 corner [dict get $corner name] \
        deck [sizing::benches::deck release $design $corner [release_settings $nodeset $prefix]] \
        folder [file join $folder ${prefix}_release] finish sizing::feedback::read_sweep]
    lassign [sizing::runner::run_all [list $job] 1 $spiceinit] failures outputs
    if {[llength $failures] > 0} {
        error "sizing: the release of $prefix failed: [lindex $failures 0]"
    }
    return [dict get $outputs ${prefix}_release]
}

# The release bench's settings from a start-up's last point: AOUT held
# at its last value, and every node named
proc sizing::feedback::release_settings {nodeset who} {
    if {![regexp {v\(aout\)=(\S+)} $nodeset -> value]} {
        error "sizing: the start-up of $who printed no last point of AOUT"
    }
    return [dict create pins [dict create aout $value] nodeset $nodeset names $nodeset]
}

# Read a start-up's end, and its last point as a node set
proc sizing::feedback::read_startup {job output} {
    set figures [sizing::benches::figures $output {ending held_at}]
    set nodeset [sizing::benches::nodeset $output]
    if {![string match "*v(aout)=*" $nodeset]} {
        error "sizing: [dict get $job name] printed no last point of AOUT"
    }
    dict set figures nodeset $nodeset
    return $figures
}

# The node set of an operating point with leakage, from a sweep of the
# leakage that starts at the operating point without it
proc sizing::feedback::sweep {design corner leak nodeset folder spiceinit} {
    set name "[dict get $design name]_[dict get $corner name]_sweep"
    set job [dict create name $name quiet 1 corner [dict get $corner name] \
        deck [sizing::benches::deck sweep $design $corner [dict create leak $leak nodeset $nodeset names $nodeset]] \
        folder [file join $folder $name] finish sizing::feedback::read_sweep]
    lassign [sizing::runner::run_all [list $job] 1 $spiceinit] failures outputs
    if {[llength $failures] > 0} {
        error "sizing: the leakage sweep of $name failed: [lindex $failures 0]"
    }
    return [dict get $outputs $name]
}

# Read a sweep's last point as a node set
proc sizing::feedback::read_sweep {job output} {
    set nodeset [sizing::benches::nodeset $output]
    if {![string match "*v(aout)=*" $nodeset]} {
        error "sizing: [dict get $job name] printed no last point of AOUT"
    }
    return $nodeset
}

# A leakage as a word for folders and tables
proc sizing::feedback::leak_name {leak} {
    if {$leak == 0} {
        return "no leakage"
    }
    return [format "%+g nA" [expr {$leak * 1e9}]]
}

# Area in um2 of a candidate's integrating capacitors
proc sizing::feedback::integrator_area {candidate} {
    set area 0.0
    foreach device [devices $candidate] {
        if {[dict get $device kind] eq "mim"} {
            set side [sizing::core::mim_side [dict get $device c]]
            set area [expr {$area + $side * $side}]
        }
    }
    return $area
}

# The worst figure of a candidate against each demand, over its corners
# and leakages, as name to {value text met}. A case that misses its demand
# is worse than any that meets it, and among either the figure decides, so
# the text names the worst case of every corner and leakage. A corner whose
# runs failed is worse still, and every such corner is named. The
# feedback's own noise is the noise bench's enc_feedback, the ENC of its
# devices alone. The core's efficiency under the analysis-only servo,
# corner to efficiency, gives the ballistic deficit: the efficiency that
# the feedback's discharge takes from the step's peak. The deficit bench's
# fit of the tail is not used, because with the real feedback the tail
# bends in its first microseconds while Mf's gate recovers from the step.
proc sizing::feedback::demands {results core} {
    set span [dict get $sizing::evaluate::spans startup]
    set verdicts {}
    set failed {}
    foreach demand {rest leakage noise deficit slow_loop startup} {
        dict set verdicts $demand [dict create value "" text "" met 1]
    }
    dict for {leak corners} $results {
        dict for {corner figures} $corners {
            set where "$corner, [leak_name $leak]"
            if {[dict exists $figures failed]} {
                dict lappend failed [expr {$leak == 0 ? "rest" : "leakage"}] $where
                continue
            }
            set margin [tcl::mathfunc::min {*}[dict values [dict get $figures margins]]]
            set efficiency [dict get $figures pulse efficiency]
            set rise [dict get $figures pulse rise_time]
            # Demand, figure, sense of worse, met, text
            set checks {}
            if {$leak == 0} {
                lappend checks rest $margin min [expr {$margin >= 50}] "[format %.1f $margin] mV of margin at $where"
                set own [dict get $figures enc_feedback]
                lappend checks noise $own max [expr {$own <= $sizing::feedback::own_noise_limit}] "[format %.1f $own] e at $where"
                if {[dict exists $figures startup failed]} {
                    dict lappend failed startup "$where: [dict get $figures startup failed]"
                } else {
                    set held [dict get $figures startup held_at]
                    set off [expr {abs([dict get $figures startup ending] - [dict get $figures aout])}]
                    lappend checks startup $off max [expr {$held < 0.9 * $span && $off <= 0.005}] \
                        "within 5 mV of its end from [format %.3g $held] s, [format %.1f [expr {$off * 1e3}]] mV from the rest, at $where"
                }
            } else {
                set worst_of_three [expr {min($margin - 50, $efficiency - 98.5, 45 - $rise)}]
                lappend checks leakage $worst_of_three min [expr {$worst_of_three >= 0}] \
                    "[format %.0f $margin] mV, [format %.2f $efficiency] %, [format %.1f $rise] ns at $where"
            }
            set deficit [deficit $figures [dict get $core $corner efficiency]]
            lappend checks deficit $deficit max [expr {$deficit <= 0.3}] "[format %.3f $deficit] % at $where"
            set undershoot [dict get $figures settle undershoot]
            set at [dict get $figures settle excursion_at]
            lappend checks slow_loop $undershoot max [expr {$at <= 0.9 && $undershoot <= 5}] \
                "[format %.2f $undershoot] % at [format %.2f $at] of the span at $where"
            foreach {demand value sense met text} $checks {
                set verdict [dict get $verdicts $demand]
                set old [dict get $verdict value]
                set worse [expr {$old eq "" || (!$met && [dict get $verdict met])
                    || ($met == [dict get $verdict met] && ($sense eq "min" ? $value < $old : $value > $old))}]
                if {$worse} {
                    dict set verdicts $demand [dict create value $value text $text met $met]
                }
            }
        }
    }
    dict for {demand places} $failed {
        dict set verdicts $demand [dict create value "" text "fails at [join $places {; }]" met 0]
    }
    return $verdicts
}

# The ballistic deficit in %: the core's efficiency less the efficiency with the feedback
proc sizing::feedback::deficit {figures core_efficiency} {
    return [expr {max(0.0, $core_efficiency - [dict get $figures pulse efficiency])}]
}

# Count of demands met
proc sizing::feedback::met {verdicts} {
    set count 0
    dict for {demand verdict} $verdicts {
        incr count [dict get $verdict met]
    }
    return $count
}

# Count of the demands that a candidate's structure ties together
proc sizing::feedback::structural {verdicts} {
    set count 0
    foreach demand {leakage noise deficit} {
        incr count [dict get $verdicts $demand met]
    }
    return $count
}

# The candidate that meets most of the structural demands, then most of
# all six, the first listed on a tie
proc sizing::feedback::choose {verdicts} {
    set scores {}
    dict for {candidate candidate_verdicts} $verdicts {
        dict set scores $candidate [list [structural $candidate_verdicts] [met $candidate_verdicts]]
    }
    return [highest $scores "candidate of the DC feedback"]
}

# The name of the highest score, a pair compared first by its first count,
# the first listed on a tie
proc sizing::feedback::highest {scores what} {
    set chosen ""
    dict for {name score} $scores {
        if {$chosen eq "" || [lindex $score 0] > [lindex $best 0]
                || ([lindex $score 0] == [lindex $best 0] && [lindex $score 1] > [lindex $best 1])} {
            set chosen $name
            set best $score
        }
    }
    if {$chosen eq ""} {
        error "sizing: no $what to choose from"
    }
    return $chosen
}

# The core's figures under the analysis-only servo that a candidate's run
# needs at each corner: the ENC and efficiency, whose difference from the
# candidate's gives its ballistic deficit, and the nodes that Newton starts from
proc sizing::feedback::core_figures {results} {
    set figures_of {}
    dict for {corner figures} $results {
        dict set figures_of $corner [dict create enc [dict get $figures enc] \
            efficiency [dict get $figures pulse efficiency] nodeset [dict get $figures nodeset]]
    }
    return $figures_of
}

# Every bench of a design with its feedback at each corner, with no
# leakage and 1 nA into and out of AIN, in a folder of the runs named by
# kind. Core is corner to the core's figures under the analysis-only servo.
proc sizing::feedback::run {candidate_design corners core run kind {kinds {cf pulse noise settle deficit}}} {
    set seeds {}
    dict for {corner figures} $core {
        dict set seeds $corner [dict get $figures nodeset]
    }
    return [evaluate $candidate_design $corners {0 1e-9 -1e-9} \
        [file join [dict get $run folder] feedback $kind] [dict get $run workers] [dict get $run spiceinit] $seeds $kinds]
}

# Study every candidate with the chosen core at four corners and three
# leakages, each drawn by the study's own procedures, and choose one. The
# chosen design's run at every corner and crossing is the sizing script's,
# on the block's netlist.
proc sizing::feedback::study {core crossings run} {
    variable candidates
    set design [dict get $core design]
    set study_names {tt ss_cold ff_hot ff_hot_high}
    set study_corners {}
    foreach corner $crossings {
        if {[dict get $corner name] in $study_names} {
            lappend study_corners $corner
        }
    }
    set core_figures [core_figures [dict get $core results]]
    set results {}
    set verdicts {}
    foreach candidate [dict keys $candidates] {
        puts "studying the DC feedback $candidate at [llength $study_corners] corners"
        dict set results $candidate [run [with $design $candidate] $study_corners $core_figures $run study]
        dict set verdicts $candidate [demands [dict get $results $candidate] $core_figures]
        puts "  $candidate meets [met [dict get $verdicts $candidate]] of 6 demands"
    }
    set chosen [choose $verdicts]
    puts "chose the DC feedback $chosen"
    return [dict create study_names $study_names results $results verdicts $verdicts \
        chosen $chosen core_figures $core_figures]
}

# Each rest reference of the servo with the chosen core at every corner
# and crossing, with no leakage and 1 nA either way: where AOUT rests, the
# window that the held transistors leave it, and the supply rejection.
# Chooses the reference whose rest point lies inside its window at the
# most corners and leakages, then the one of the higher least rejection.
proc sizing::feedback::compare_references {study design crossings run} {
    variable references
    set results {}
    set verdicts {}
    foreach reference [dict keys $references] {
        puts "comparing the rest reference $reference at [llength $crossings] corners"
        set candidate [with_reference $design $reference]
        dict set results $reference [run $candidate $crossings [dict get $study core_figures] $run \
            reference_$reference {noise psrr window}]
        dict set verdicts $reference [reference_verdict [dict get $results $reference]]
        puts "  $reference rests inside its window at [dict get $verdicts $reference inside] of [dict get $verdicts $reference cases]"
    }
    set chosen [choose_reference $verdicts]
    puts "chose the rest reference $chosen"
    return [dict create results $results verdicts $verdicts chosen $chosen]
}

# The verdict of a reference's run: the count of corners and leakages
# whose rest lies inside its window, the count of all of them, the cases
# outside with the least margin at the rest, and the least supply
# rejection at no leakage with its corner. A failed corner counts as outside.
proc sizing::feedback::reference_verdict {results} {
    set inside 0
    set cases 0
    set outside {}
    set rejections {}
    dict for {leak corners} $results {
        dict for {corner figures} $corners {
            incr cases
            set where "$corner, [leak_name $leak]"
            if {[dict exists $figures failed]} {
                lappend outside "$where: failed"
                continue
            }
            set window [dict get $figures window]
            if {[dict get $window inside]} {
                incr inside
            } else {
                lappend outside "$where: [format %.0f [dict get $window least]] mV ([dict get $window least_device])"
            }
            if {$leak == 0} {
                dict set rejections $corner [dict get $figures psrr rejection]
            }
        }
    }
    set rejection ""
    set rejection_at ""
    if {[dict size $rejections] > 0} {
        set rejection_at [sizing::report::worst $rejections min]
        set rejection [dict get $rejections $rejection_at]
    }
    return [dict create inside $inside cases $cases outside $outside rejection $rejection rejection_at $rejection_at]
}

# The reference of the most cases inside their windows, then of the
# higher least rejection, the first listed on a tie
proc sizing::feedback::choose_reference {verdicts} {
    set chosen ""
    dict for {reference verdict} $verdicts {
        set rejection [expr {[dict get $verdict rejection] eq "" ? -1e9 : [dict get $verdict rejection]}]
        if {$chosen eq "" || [dict get $verdict inside] > $best_inside
                || ([dict get $verdict inside] == $best_inside && $rejection > $best_rejection)} {
            set chosen $reference
            set best_inside [dict get $verdict inside]
            set best_rejection $rejection
        }
    }
    if {$chosen eq ""} {
        error "sizing: no rest reference to choose from"
    }
    return $chosen
}

# The servo's start-up paths that the study compares, at the corners of
# the comparison. Each is the servo on the chosen rest reference.
namespace eval sizing::feedback {
    variable startups {
        switched {title "the start-up timer opens a switch in the error follower's drain for about 6 to 60 ms, so that the follower's current flows through the error branches only while it runs"}
        held_open {title "the switch's gate on VSS, so that the branches carry the follower's whole current at all times: a bias from IBIAS well above their leakage"}
    }
    variable startup_path switched
    variable startup_corners {tt ss_cold_low ff_hot_high}
}

# A servo design with the start-up switch held open
proc sizing::feedback::held_open {design} {
    set found 0
    set devices {}
    foreach device [dict get $design devices] {
        if {[dict get $device name] eq "SUS"} {
            dict set device g VSS
            set found 1
        }
        lappend devices $device
    }
    if {!$found} {
        error "sizing: [dict get $design name] has no start-up switch SUS"
    }
    dict set design devices $devices
    dict set design name "[dict get $design name]_held_open"
    return $design
}

# The path that meets more of the undershoot and the start-up, then more
# of the six demands, the first listed on a tie
proc sizing::feedback::choose_startup {verdicts} {
    set scores {}
    dict for {path path_verdicts} $verdicts {
        dict set scores $path [list [expr {[dict get $path_verdicts slow_loop met] + [dict get $path_verdicts startup met]}] \
            [met $path_verdicts]]
    }
    return [highest $scores "start-up path"]
}

# Each start-up path at the corners of the comparison, with no leakage
# and 1 nA either way. The switched path's figures are the chosen
# design's run, full, which includes the block's netlist; the other is
# drawn by the study's procedures.
proc sizing::feedback::compare_startups {study design crossings run} {
    variable startup_corners
    variable rest_reference
    set corners {}
    foreach corner $crossings {
        if {[dict get $corner name] in $startup_corners} {
            lappend corners $corner
        }
    }
    if {[llength $corners] != [llength $startup_corners]} {
        error "sizing: the start-up comparison needs the corners $startup_corners"
    }
    set switched {}
    dict for {leak figures_of} [dict get $study full] {
        foreach name $startup_corners {
            if {![dict exists $figures_of $name]} {
                error "sizing: the design's run has no figures at $name, [leak_name $leak]"
            }
            dict set switched $leak $name [dict get $figures_of $name]
        }
    }
    puts "comparing the start-up paths at [llength $corners] corners"
    set open_design [held_open [with_reference $design $rest_reference]]
    set results [dict create switched $switched \
        held_open [run $open_design $corners [dict get $study core_figures] $run startup_held_open]]
    set verdicts {}
    dict for {path path_results} $results {
        dict set verdicts $path [demands $path_results [dict get $study core_figures]]
    }
    set chosen [choose_startup $verdicts]
    puts "chose the start-up path $chosen"
    return [dict create results $results verdicts $verdicts chosen $chosen]
}

# Table of the start-up paths' verdicts
proc sizing::feedback::startup_table {comparison} {
    variable startups
    set rows {}
    dict for {path verdicts} [dict get $comparison verdicts] {
        set row [list $path [dict get $startups $path title]]
        foreach demand {slow_loop startup noise deficit rest} {
            set verdict [dict get $verdicts $demand]
            lappend row "[expr {[dict get $verdict met] ? "met" : "unmet"}]: [dict get $verdict text]"
        }
        lappend rows $row
    }
    return [sizing::report::table {Path Circuit {Undershoot <= 5 %} {Start-up} {Own noise <= 90 e} {Ballistic deficit <= 0.3 %} {Rest point, 50 mV margin}} $rows]
}

# Table of the references' verdicts
proc sizing::feedback::reference_table {comparison} {
    variable references
    set rows {}
    dict for {reference verdict} [dict get $comparison verdicts] {
        set outside [expr {[llength [dict get $verdict outside]] == 0 ? "none" : [join [dict get $verdict outside] {; }]}]
        set rejection [expr {[dict get $verdict rejection] eq "" ? "not evaluated" : "[format %.1f [dict get $verdict rejection]] at [dict get $verdict rejection_at]"}]
        lappend rows [list $reference [dict get $references $reference title] \
            "[dict get $verdict inside] of [dict get $verdict cases]" $outside $rejection]
    }
    return [sizing::report::table {Reference Circuit {Rest inside its window} {Outside: least margin at the rest} {Least rejection (dB)}} $rows]
}

# Table of a run's window of AOUT at each corner and leakage
proc sizing::feedback::window_table {results} {
    set rows {}
    dict for {leak corners} $results {
        dict for {corner figures} $corners {
            if {[dict exists $figures failed]} {
                lappend rows [list $corner [leak_name $leak] "failed: [dict get $figures failed]" "" "" "" "" ""]
                continue
            }
            set window [dict get $figures window]
            if {[dict get $window empty]} {
                set range "none"
                set below ""
                set above ""
            } else {
                set range "[format %.3f [dict get $window low]] to [format %.3f [dict get $window high]]"
                set below [dict get $window low_by]
                set above [dict get $window high_by]
            }
            set apart [expr {[llength [dict get $window apart]] == 0 ? "none" : [join [dict get $window apart] {, }]}]
            lappend rows [list $corner [leak_name $leak] $range $below $above \
                [format %.3f [dict get $window rest]] \
                "[expr {[dict get $window inside] ? "inside" : "outside"}], [format %.0f [dict get $window least]] mV ([dict get $window least_device])" $apart]
        }
    }
    return [sizing::report::table {Corner Leakage {Window of AOUT (V)} {Ended below by} {Ended above by} {AOUT at rest (V)} {Rest point, least margin} {Left out: below the margin everywhere or not moved by VREST}} $rows]
}

# The transistors of a design that the saturation margin does not hold
# everywhere: those that serve as resistors or capacitors, and the halves
# of the push-pull output held only at the leakage that turns them on
proc sizing::feedback::margin_roles {design} {
    set groups {}
    dict for {name type} [sizing::core::transistors $design] {
        set rule [sizing::core::margin_rule $design $name]
        if {$rule eq "always"} continue
        if {$rule ni {resistor capacitor}} {
            set rule "held at [leak_name $rule] only"
        } else {
            set rule "serves as a $rule"
        }
        dict lappend groups $rule $name
    }
    set rows {}
    dict for {rule names} $groups {
        lappend rows [list $rule [join $names {, }]]
    }
    return [sizing::report::table {{Saturation margin} Transistors} $rows]
}

# The chosen design's run at every corner and crossing, added to the study
# with its verdicts against the demands
proc sizing::feedback::full {study design crossings run} {
    puts "running the chosen design [dict get $design name] at [llength $crossings] corners"
    set full [run $design $crossings [dict get $study core_figures] $run full {cf pulse noise settle deficit window}]
    dict set study full $full
    dict set study full_verdicts [demands $full [dict get $study core_figures]]
    return $study
}

# The whole design's targets with its feedback in place, one corner at a
# time from the rest point that the design's run found, because Newton
# from nothing found railed points of the feedback. A corner without a rest
# point, or whose benches fail, is kept with its reason and the others are
# still evaluated. Full is the design's run, leak to corner to figures.
proc sizing::feedback::targets {with_feedback full crossings run} {
    set rest_seeds {}
    dict for {corner figures} [dict get $full 0] {
        if {[dict exists $figures nodeset]} {
            dict set rest_seeds $corner [dict get $figures nodeset]
        }
    }
    set figures_of {}
    set failures {}
    foreach corner $crossings {
        set name [dict get $corner name]
        if {![dict exists $rest_seeds $name]} {
            dict set failures $name "the study found no rest point"
            continue
        }
        if {[catch {sizing::evaluate::run $with_feedback [list $corner] \
                [file join [dict get $run folder] feedback targets] [dict get $run workers] \
                [dict get $run spiceinit] {loop cf pulse noise psrr vref} {} 0 $rest_seeds} figures]} {
            puts "  the targets with the feedback at $name: $figures"
            dict set failures $name [lindex [split $figures \n] 0]
            continue
        }
        dict set figures_of $name [dict get $figures $name]
    }
    return [dict create design $with_feedback figures $figures_of failures $failures]
}

# Tables of the targets with a candidate in place, and of the whole
# design at each corner. A target counts as met only where every corner was
# evaluated. Returns the two tables and the count met.
proc sizing::feedback::target_tables {targets} {
    set figures_of [dict get $targets figures]
    set failures [dict get $targets failures]
    set rows {}
    set design_rows {}
    set met_count 0
    if {[dict size $figures_of] > 0} {
        set target_verdicts [sizing::targets::check $figures_of]
        foreach name [sizing::targets::names] {
            set verdict [dict get $target_verdicts $name]
            set met [expr {[dict get $verdict met] && [dict size $failures] == 0}]
            set worst "[sizing::report::number [dict get $verdict value] 4] at [dict get $verdict corner]"
            if {[dict size $failures] > 0} {
                append worst ", and not evaluated at [join [dict keys $failures] {, }]"
            }
            incr met_count $met
            lappend rows [list $name [sizing::report::limit_text $verdict] $worst [expr {$met ? "met" : "unmet"}]]
        }
        dict for {corner figures} $figures_of {
            lappend design_rows [concat [sizing::report::corner_columns $corner $figures] \
                [list [format %.0f [dict get $figures enc_feedback]] \
                [format %.1f [dict get $figures psrr rejection]] \
                [format %.1f [sizing::targets::value phase_margin $figures]]]]
        }
    }
    dict for {corner reason} $failures {
        lappend design_rows [list $corner "failed: $reason" "" "" "" "" "" "" "" ""]
    }
    return [dict create met $met_count \
        targets [sizing::report::table {Target Limit {Worst figure} Verdict} $rows] \
        design [sizing::report::table {Corner {Supply (uA)} {Least margin (mV)} A0 {Efficiency (%)} {Rise time (ns)} {ENC (e)} {ENC of the feedback alone (e)} {Rejection (dB)} {Least phase margin (deg)}} $design_rows]]
}

# Table of a candidate's run at each corner and leakage. Core is corner to
# the core's figures under the analysis-only servo.
proc sizing::feedback::corner_table {full core} {
    set rows {}
    dict for {leak leak_results} $full {
        dict for {corner figures} $leak_results {
            if {[dict exists $figures failed]} {
                lappend rows [list $corner [leak_name $leak] "failed: [dict get $figures failed]" "" "" "" "" "" "" "" ""]
                continue
            }
            set margins [dict get $figures margins]
            set least [sizing::report::worst $margins min]
            set noise [format %.0f [dict get $figures enc_feedback]]
            set startup ""
            if {$leak == 0} {
                if {[dict exists $figures startup failed]} {
                    set startup failed
                } else {
                    set startup "[format %.3g [dict get $figures startup held_at]] s, [format %.1f [expr {([dict get $figures startup ending] - [dict get $figures aout]) * 1e3}]] mV"
                }
            }
            lappend rows [list $corner [leak_name $leak] \
                [format %.3f [dict get $figures aout]] "[format %.0f [dict get $margins $least]] ($least)" \
                [format %.2f [dict get $figures pulse efficiency]] [format %.1f [dict get $figures pulse rise_time]] \
                [format %.3f [deficit $figures [dict get $core $corner efficiency]]] [format %.2f [dict get $figures deficit deficit]] \
                "[format %.2f [dict get $figures settle undershoot]] at [format %.2f [dict get $figures settle excursion_at]]" \
                $noise $startup]
        }
    }
    return [sizing::report::table {Corner Leakage {AOUT (V)} {Least margin (mV)} {Efficiency (%)} {Rise time (ns)} {Deficit (%)} {Tail fit (%)} {Undershoot (%) at its fraction of the span} {Own noise (e)} {Start-up: held from, end less rest}} $rows]
}

# Table of the demands' verdicts and worst cases
proc sizing::feedback::demand_table {verdicts} {
    set rows {}
    foreach demand {rest leakage noise deficit slow_loop startup} {
        set verdict [dict get $verdicts $demand]
        lappend rows [list $demand [expr {[dict get $verdict met] ? "met" : "unmet"}] [dict get $verdict text]]
    }
    return [sizing::report::table {Demand Verdict {Worst case}} $rows]
}

# The report's section of the DC feedback, from the study and the targets
# with the chosen candidate in place
proc sizing::feedback::section {study targets {references {}} {startups {}}} {
    variable candidates
    set study_names [dict get $study study_names]
    set feedback_verdicts [dict get $study verdicts]
    set chosen_feedback [dict get $study chosen]

    # Every candidate against every demand
    set candidate_rows {}
    foreach candidate [dict keys $feedback_verdicts] {
        set row [list $candidate [format %.0f [integrator_area $candidate]]]
        foreach demand {rest leakage noise deficit slow_loop startup} {
            set verdict [dict get $feedback_verdicts $candidate $demand]
            lappend row "[expr {[dict get $verdict met] ? "met" : "unmet"}]: [dict get $verdict text]"
        }
        lappend candidate_rows $row
    }
    set candidate_table [sizing::report::table {Candidate {Capacitors (um2)} {Rest point, 50 mV margin} {1 nA both ways: margin, efficiency, rise time} {Own noise <= 90 e} {Ballistic deficit <= 0.3 %} {Undershoot <= 5 %} {Start-up}} $candidate_rows]
    set chosen_feedback_table [demand_table [dict get $study full_verdicts]]
    set corner_feedback_table [corner_table [dict get $study full] [dict get $study core_figures]]
    set window_text ""
    set windowed 0
    dict for {leak corners} [dict get $study full] {
        dict for {corner figures} $corners {
            set windowed [expr {$windowed || [dict exists $figures window]}]
        }
    }
    if {$windowed} {
        set window_text "\n\nThe window of AOUT at every corner, crossing and leakage, from the window bench of the design's run: an ideal source holds VREST at its operating point and two DC sweeps move it down and up in steps of [expr {$sizing::window::step * 1e3}] mV, and the window is the run of points, around the rest where it lies in one, at which every held transistor keeps $sizing::window::margin mV above VDSsat, leaving out those below it at every point of the sweeps and those below it somewhere whose margin the sweeps move by less than $sizing::window::flat mV, which no rest point mends and which the last column names. Each edge names the transistors that leave the margin at the next point, or the sweep where it ended first.\n\n[window_table [dict get $study full]]\n\nThe transistors that the saturation margin does not hold at every leakage:\n\n[margin_roles [dict get $targets design]]"
    }
    set reference_text ""
    if {[dict size $references] > 0} {
        set reference_text "\n\n### The rest reference\n\nThe servo's rest reference VREST follows neither VDD nor a fixed fraction of it: N2 sits at the booster M6's gate-source voltage, so AOUT's lowest rest point with M3 in saturation falls from ss -20 C to ff 85 C, and VREST must fall with it. The study compares [llength [dict keys $sizing::feedback::references]] references, each in the servo with the chosen core at every corner and crossing, with no leakage and 1 nA either way, by the operating point, the noise bench's margins, the window bench and the supply rejection bench. It chooses the reference whose rest point lies inside its window at the most corners and leakages, then the one of the higher least rejection.\n\n[reference_table $references]\n\nThe [dict get $references chosen] reference is chosen, and the block's netlist holds it."
    }

    set startup_text ""
    if {[dict size $startups] > 0} {
        set startup_text "\n\n### The start-up path\n\nThe servo's error branches carry a few pA at ss_cold and tens of pA at ff_hot, near their own leakage, so the integrator that must leave VDD at power-up slews at a few tenths of a V/s when cold. The study compares [llength [dict keys $sizing::feedback::startups]] paths at [join $sizing::feedback::startup_corners {, }], with no leakage and 1 nA either way, by the demands above. It chooses the path that meets more of the undershoot and the start-up, then more of the six demands.\n\n[startup_table $startups]\n\nThe [dict get $startups chosen] path is chosen, and the block's netlist holds it. The error branches' current sets the servo's loop gain, so a bias that runs them far above their leakage speeds the slow loop by as much, and the integrators would have to grow by the same factor to keep its undershoot."
    }

    # Each candidate's transistor currents below 1 nA at ff_hot, from the study
    set current_rows {}
    dict for {candidate candidate_results} [dict get $study results] {
        if {![dict exists $candidate_results 0 ff_hot currents]} {
            lappend current_rows [list $candidate "no operating point at ff_hot" ""]
            continue
        }
        set below 0
        dict for {name current} [dict get $candidate_results 0 ff_hot currents] {
            if {$current < 1e-9} {
                lappend current_rows [list $candidate $name [format %.3g [expr {$current * 1e12}]]]
                incr below
            }
        }
        if {$below == 0} {
            lappend current_rows [list $candidate "none below 1 nA" ""]
        }
    }
    set current_table [sizing::report::table {Candidate Device {Current at ff_hot (pA)}} $current_rows]

    # The chosen design's runs are those of the block's netlist
    set netlist_text "The chosen design's runs below are drawn by the study's procedures, as the candidates' are."
    if {[dict exists $targets design netlist]} {
        set netlist_text "The chosen design's runs below include the block's hand-written netlist `[sizing::report::relative $sizing::netlist::root [dict get $targets design netlist]]`, which reads its sizes from `[sizing::report::relative $sizing::netlist::root [dict get $targets design sizes]]`, and draw no copy of it. The loop bench alone rewires a copy that it makes of the netlist's subcircuit at run time, with the input FET's gate on a probe node."
    }
    set tables [target_tables $targets]
    set feedback_target_table [dict get $tables targets]
    set feedback_design_table [dict get $tables design]
    set failures [dict get $targets failures]
    set failed_text ""
    if {[dict size $failures] > 0} {
        set failed_text " At [join [dict keys $failures] {, }] the design could not be evaluated, so no target counts as met there."
    }
    set feedback_target_text "With $chosen_feedback in place of the analysis-only servo, at no leakage, the design meets [dict get $tables met] of the [llength [sizing::targets::names]] targets at every corner and crossing.$failed_text The ENC and the efficiency include the feedback, so nothing is added for it, and each corner starts from the rest point of the feedback's study."

    return [subst {## DC feedback

The DC feedback sets AOUT's rest point and carries the DC current at AIN. The script studies the plan's three candidates: [join [lmap {name info} $sizing::feedback::candidates {string cat "`$name`, " [dict get $info title]}] {; }]. The first two are hand-written netlists in `sizing/feedback/`, the third is drawn by `sizing/lib/feedback.tcl`. Each is simulated with the chosen core at [join $study_names {, }], with no leakage and with 1 nA into AIN and out of it (`Ileak`), in place of the analysis-only servo. The servo's rest point is the rest reference VREST that the section below compares and chooses.

With the earlier bias filters of weak-inversion nMOS chains, ngspice's operating point landed at some corners on a point with the bias off and AOUT near 0.31 V, even from the start-up's last point, while the start-up from zero supplies ends at the rest and holds it for 5 s; the section on the starts below shows how ngspice finds the point of the design as it stands. The rest point without leakage is the one that the start-up reaches: the release bench holds AOUT at the start-up's last value through 1 mS, in which Newton converges, and a DC sweep takes that conductance to zero. The operating point is then taken twice from the sweep's last point, the second time from every node of the first. Each operating point with leakage continues from it by a DC sweep of the leakage. The benches add to the core's:

- The settle bench follows the 4 fC step over [expr {[dict get $sizing::evaluate::spans settle] * 1e3}] ms and gives the largest excursion beyond the rest after the step and its time. An extreme in the last tenth of the span fails the demand.
- The ballistic deficit is the efficiency that the feedback takes from the step's peak: the efficiency of the core under the analysis-only servo, which does not discharge Cf, less the efficiency with the feedback, both from the pulse bench. The deficit bench's own figure, the peak against the tail fitted at 2 us and 6 us and extrapolated back to the pulse, is given as the tail fit. It agrees with a single-pole rise and exponential decay, but with the real feedback the tail bends in its first microseconds, so the fit overstates the deficit.
- The start-up bench ramps VDD and VREF from 0 in 10 us, runs [expr {[dict get $sizing::evaluate::spans startup] * 1e3}] ms from all nodes at zero and gives the time from which AOUT stays within 5 mV of where it ends. The start-up meets the demand when that time lies in the first nine tenths of the span and the end lies within 5 mV of the operating point.
- The feedback's own noise is the ENC of the feedback's devices alone: the noise bench weighs each device's output noise density, which `.noise` gives with its summary, through the same CR-RC and adds them. The demand is judged without leakage; with 1 nA the figure includes the shot noise of the feedback that carries the leakage, and is given in the table. The leakage's own shot noise, 107 e, is not in it.

The slow loop's poles are not extracted, so the undershoot and the time of its extreme stand for them. The analysis-only servo is left only where the study needs a core without the feedback: for the comparison of the two cores above and as the efficiency without discharge that the ballistic deficit is taken from. The sizes file, the targets with the feedback and the table of the whole design below have the feedback in its place.

$candidate_table

The $chosen_feedback candidate is chosen. The choice ranks the candidates first by the demands that their structure ties together, carrying 1 nA both ways, their own noise and the ballistic deficit, and then by all six. A feedback whose own element carries the leakage needs tens of nS where it carries it and then has the shot noise and the short Rf Cf of that current, so those three cannot be traded against its sizes, while the undershoot and the start-up follow the integrators' sizes. The $chosen_feedback candidate meets [sizing::feedback::structural [dict get $feedback_verdicts $chosen_feedback]] of the three and [sizing::feedback::met [dict get $feedback_verdicts $chosen_feedback]] of the six at these corners. Its sizes are written to the sizes file with the core's. $netlist_text At every corner and crossing it gives:

$chosen_feedback_table

$corner_feedback_table$window_text$reference_text$startup_text

Each candidate's transistor currents below 1 nA at ff_hot (85 C) with no leakage, from the study:

$current_table

$feedback_target_text

$feedback_target_table

$feedback_design_table}]
}
