# Targets of the sizing and their check over corners

namespace eval sizing::targets {
    variable feedback_noise 100
    variable ballistic_deficit 0.3
    # Name, sense, limit, unit, what the figure is
    variable list {
        saturation min 50 mV "least VDS - VDSsat of every transistor held to the margin"
        gain min 5000 "" "open-loop gain at 100 Hz, least of the four loads"
        efficiency min 98.5 % "efficiency from gain, less 0.3 % of ballistic deficit"
        phase_margin min 60 deg "least of CD 0 and 5 pF, each at CL 0 and 0.5 pF"
        enc max 300 e "ENC of every device with 100 e- of DC feedback in quadrature"
        rise_time max 45 ns "10-90 % of a 4 fC step at CD 5 pF, CL 0.5 pF"
        supply_rejection min 36 dB "least over 10 kHz to 1 MHz"
        supply_current max 120 uA "VDD and VREF together"
    }
}

# Names of the targets
proc sizing::targets::names {} {
    variable list
    set names {}
    foreach {name sense limit unit about} $list {
        lappend names $name
    }
    return $names
}

# Least of a loop bench's figure over its loads
proc sizing::targets::least_of_loads {figures name} {
    set values {}
    dict for {load loop} [dict get $figures loop] {
        lappend values [dict get $loop $name]
    }
    return [tcl::mathfunc::min {*}$values]
}

# Value of one target from the figures of one corner
proc sizing::targets::value {name figures} {
    variable feedback_noise
    variable ballistic_deficit
    switch -- $name {
        saturation {
            return [tcl::mathfunc::min {*}[dict values [dict get $figures margins]]]
        }
        gain {
            return [least_of_loads $figures gain]
        }
        efficiency {
            if {[dict exists $figures feedback] && [dict get $figures feedback]} {
                return [dict get $figures pulse efficiency]
            }
            return [expr {[dict get $figures pulse efficiency] - $ballistic_deficit}]
        }
        phase_margin {
            return [least_of_loads $figures phase_margin]
        }
        enc {
            if {[dict exists $figures feedback] && [dict get $figures feedback]} {
                return [dict get $figures enc]
            }
            return [expr {hypot([dict get $figures enc], $feedback_noise)}]
        }
        rise_time {
            return [dict get $figures pulse rise_time]
        }
        supply_rejection {
            return [dict get $figures psrr rejection]
        }
        supply_current {
            return [dict get $figures supply_current]
        }
    }
    error "sizing: no target $name"
}

# Each target's worst corner, figure and verdict over a dict of corner to figures
proc sizing::targets::check {results} {
    variable list
    set verdicts {}
    foreach {name sense limit unit about} $list {
        set values {}
        dict for {corner figures} $results {
            dict set values $corner [value $name $figures]
        }
        set corner [sizing::report::worst $values $sense]
        set worst [dict get $values $corner]
        set met [expr {$sense eq "min" ? $worst >= $limit : $worst <= $limit}]
        dict set verdicts $name [dict create corner $corner value $worst met $met \
            limit $limit sense $sense unit $unit about $about values $values]
    }
    return $verdicts
}

# Count of targets met
proc sizing::targets::met {verdicts} {
    set count 0
    dict for {name verdict} $verdicts {
        incr count [dict get $verdict met]
    }
    return $count
}
