# Every bench of a design at every corner

namespace eval sizing::evaluate {
    # AOUT within 5 mV, N2 and N1 within 20 mV of the op bench
    variable tolerance 0.005
    variable state_tolerance 0.02
    # Spans of the long transients in s: the settle bench's is at least 20
    # Rf Cf, and 80 ms, because at 1 nA into AIN the servo's slow loop put
    # its extreme at 2.8 ms at tt, past a 2 ms span, and at ss_hot with
    # +1 nA it was still near its extreme at the end of a 20 ms span, while
    # runs of 80 ms put the extreme between 13 and 20 ms and the undershoot
    # at half of it or less by 40 ms; the start-up bench's is the time that
    # AOUT is allowed to settle in
    variable spans {settle 80e-3 startup 500e-3}
}

# Name of a corner, or of a corner with a load
proc sizing::evaluate::job_name {design corner kind {load {}}} {
    set name "[dict get $design name]_[dict get $corner name]_$kind"
    if {$kind eq "loop"} {
        append name "_cd[lindex $load 0]_cl[lindex $load 1]"
    } elseif {$kind eq "vref"} {
        append name "_returned_to_$load"
    }
    return $name
}

# Read the operating point: AOUT, AIN, N2 and N1, printed under the names
# of their nodes, and the node set for the benches
proc sizing::evaluate::read_op {nodes job output} {
    lassign $nodes n2 n1
    set printed [sizing::benches::figures $output [list aout_dc ain_dc $n2 $n1]]
    set figures [dict create aout_dc [dict get $printed aout_dc] ain_dc [dict get $printed ain_dc] \
        n2 [dict get $printed $n2] n1 [dict get $printed $n1]]
    dict set figures nodeset [sizing::benches::nodeset $output]
    dict set figures currents {}
    foreach line [split $output \n] {
        if {[regexp {^\s*id_(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "sizing: ngspice printed id_$name = $value"
            }
            dict set figures currents [string toupper $name] $value
        }
    }
    return $figures
}

# The nodes of N2 and N1 of a design, as the operating point prints them
proc sizing::evaluate::state_nodes {design} {
    return [list [sizing::benches::net $design n2] [sizing::benches::net $design n1]]
}

# Read a bench's figures, with AOUT, N2 and N1 for the check of its operating point
proc sizing::evaluate::read_bench {names job output} {
    return [sizing::benches::figures $output [concat aout_dc n2_state n1_state $names]]
}

# Figures that each bench prints
proc sizing::evaluate::printed {kind} {
    return [dict get {
        loop {phase_margin crossover gain}
        cf {cf}
        pulse {amplitude rise_time}
        noise {supply_current charge_gain enc}
        psrr {rejection}
        vref {allowed}
        settle {base amplitude undershoot excursion_at final}
        deficit {amplitude extrapolated deficit}
        window {}
    } $kind]
}

# Run the operating points, then the benches that start from them. Kinds
# and loads narrow the benches. Returns corner name to figures.
proc sizing::evaluate::run {design corners folder workers spiceinit {kinds {loop cf pulse noise psrr vref}} {loads {}} {leak 0} {seeds {}}} {
    variable tolerance
    variable state_tolerance
    variable spans
    set states {}
    set bench_margins {}
    if {$loads eq ""} {
        set loads $sizing::benches::loads
    }
    set margins {}
    # The transistors held to the saturation margin at this leakage
    dict for {name type} [sizing::core::transistors $design] {
        if {[sizing::core::held $design $name $leak]} {
            lappend margins margin_[string tolower $name]
        }
    }

    # Operating points first, for the node voltages of every other bench
    set jobs {}
    foreach corner $corners {
        set name [job_name $design $corner op]
        lappend jobs [dict create name $name quiet 1 corner [dict get $corner name] \
            deck [sizing::benches::deck op $design $corner [seeded $seeds [dict get $corner name] $leak]] \
            folder [file join $folder $name] \
            finish [list sizing::evaluate::read_op [state_nodes $design]]]
    }
    lassign [sizing::runner::run_all $jobs $workers $spiceinit] failures ops
    if {[llength $failures] > 0} {
        error "sizing: [llength $failures] operating points of [dict get $design name] failed: [lindex $failures 0]"
    }

    set results {}
    set jobs {}
    foreach corner $corners {
        set op [dict get $ops [job_name $design $corner op]]
        dict set results [dict get $corner name] ain [dict get $op ain_dc]
        # The analysis-only servo holds AOUT at the design's rest, which the
        # open-loop sweep of the op bench finds only to within tens of mV
        set aout [dict get $op aout_dc]
        if {![dict exists $design feedback]} {
            set aout [dict get $design rest]
        }
        dict set states [dict get $corner name] [list [dict get $op n2] [dict get $op n1] $aout]
        set settings [dict create nodeset [dict get $op nodeset] ain [dict get $op ain_dc] aout $aout leak $leak]
        dict set results [dict get $corner name] aout $aout
        dict set results [dict get $corner name] nodeset [dict get $op nodeset]
        dict set results [dict get $corner name] currents [dict get $op currents]
        dict set results [dict get $corner name] feedback [dict exists $design feedback]
        foreach kind $kinds {
            set bench_loads [list {}]
            if {$kind eq "loop"} {
                set bench_loads $loads
            } elseif {$kind eq "vref"} {
                set bench_loads {vref 0}
            }
            foreach load $bench_loads {
                set name [job_name $design $corner $kind $load]
                set job_settings $settings
                if {$kind eq "loop"} {
                    dict set job_settings cd [lindex $load 0]
                    dict set job_settings cl [lindex $load 1]
                } elseif {$kind eq "vref"} {
                    dict set job_settings return $load
                } elseif {[dict exists $spans $kind]} {
                    dict set job_settings span [dict get $spans $kind]
                }
                set names [concat [printed $kind] $margins]
                if {$kind eq "noise" && [dict exists $design feedback]} {
                    lappend names enc_feedback
                }
                set finish [list sizing::evaluate::read_bench $names]
                if {$kind eq "window"} {
                    set finish [list sizing::window::read $names]
                }
                lappend jobs [dict create name $name quiet 1 corner [dict get $corner name] \
                    kind $kind load $load \
                    deck [sizing::benches::deck $kind $design $corner $job_settings] \
                    folder [file join $folder $name] \
                    finish $finish]
            }
        }
    }
    lassign [sizing::runner::run_all $jobs $workers $spiceinit] failures figures
    if {[llength $failures] > 0} {
        error "sizing: [llength $failures] benches of [dict get $design name] failed: [lindex $failures 0]"
    }

    # Every bench must have found the operating point that op found
    foreach job $jobs {
        set bench [dict get $figures [dict get $job name]]
        set corner [dict get $job corner]
        lassign [dict get $states $corner] n2 n1 expected
        if {abs([dict get $bench aout_dc] - $expected) > $tolerance} {
            error "sizing: [dict get $job name] found AOUT at [dict get $bench aout_dc] V, not at $expected V"
        }
        if {abs([dict get $bench n2_state] - $n2) > $state_tolerance
                || abs([dict get $bench n1_state] - $n1) > $state_tolerance} {
            error "sizing: [dict get $job name] found N2 and N1 at [dict get $bench n2_state] and [dict get $bench n1_state] V, not at $n2 and $n1 V"
        }
        foreach name {aout_dc n2_state n1_state} {
            dict unset bench $name
        }
        dict set bench_margins [dict get $job name] [dict filter $bench key margin_*]
        foreach margin $margins {
            dict unset bench $margin
        }
        set kind [dict get $job kind]
        if {$kind eq "loop"} {
            dict set results $corner loop [dict get $job load] $bench
        } elseif {$kind eq "vref"} {
            dict set results $corner vref [dict get $job load] [dict get $bench allowed]
        } elseif {$kind eq "window"} {
            dict set results $corner window [dict get $bench window]
        } elseif {$kind eq "noise"} {
            foreach name {supply_current charge_gain enc enc_feedback} {
                if {[dict exists $bench $name]} {
                    dict set results $corner $name [dict get $bench $name]
                }
            }
            foreach margin $margins {
                dict set results $corner margins [string toupper [string range $margin 7 end]] \
                    [dict get $bench_margins [dict get $job name] $margin]
            }
        } else {
            dict for {key value} $bench {
                dict set results $corner $kind $key $value
            }
        }
    }
    # Every bench must have every device in the same state as the noise bench
    foreach job $jobs {
        if {[dict get $job kind] eq "noise" || [dict get $job kind] eq "cf"} continue
        set corner [dict get $job corner]
        if {![dict exists $results $corner margins]} continue
        dict for {margin value} [dict get $bench_margins [dict get $job name]] {
            set reference [dict get $results $corner margins [string toupper [string range $margin 7 end]]]
            if {abs($value - $reference) > 1e3 * $state_tolerance} {
                error "sizing: [dict get $job name] found $margin at $value mV, where the noise bench found $reference mV"
            }
        }
    }

    # Efficiency: the output step over Q / Cf, with Cf measured on the same corner
    if {"pulse" in $kinds && "cf" in $kinds} {
        dict for {corner figures} $results {
            dict set results $corner pulse efficiency [efficiency \
                [dict get $figures pulse amplitude] [dict get $figures cf cf] 4e-15]
        }
    }
    return $results
}

# Settings of an operating point, with the node set of a seed where a corner has one
proc sizing::evaluate::seeded {seeds corner leak} {
    set settings [dict create leak $leak]
    if {[dict exists $seeds $corner]} {
        dict set settings nodeset [dict get $seeds $corner]
    }
    return $settings
}

# Charge-collection efficiency in % of an output step for a charge and Cf
proc sizing::evaluate::efficiency {amplitude cf charge} {
    if {$cf <= 0 || $charge <= 0} {
        error "sizing: the efficiency needs a positive Cf and charge, not $cf and $charge"
    }
    return [expr {$amplitude / ($charge / $cf) * 100.0}]
}
