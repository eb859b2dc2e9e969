# The window of AOUT: the range of AOUT's rest point over which every
# transistor held to the saturation margin keeps it, found by holding the
# rest reference with an ideal source and sweeping it

namespace eval sizing::window {
    # The node of the rest reference, the sweep's step and reach in V,
    # and the margin in mV
    variable node fb_vrest
    variable step 0.005
    variable below 0.25
    variable above 0.3
    variable floor 0.3
    variable headroom 0.1
    variable margin 50
    # The spread in mV under which a device's margin counts as not moved
    # by VREST over the sweeps
    variable flat 10
}

# The settings of the window bench of a design at a corner and leakage,
# from the operating point's node set: the held transistors' vectors, the
# saves and the lines that print each point
proc sizing::window::settings {design corner leak nodeset} {
    variable node
    variable step
    variable below
    variable above
    variable floor
    variable headroom
    set path [sizing::benches::net $design $node]
    if {![regexp "v\\([string map {. \\.} $path]\\)=(\\S+)" $nodeset -> vrest] || ![string is double -strict $vrest]} {
        error "sizing: the operating point printed no $path for the window bench"
    }
    set saves [list v(aout)]
    set lets {}
    set names [list window_aout]
    dict for {name type} [sizing::core::transistors $design] {
        if {![sizing::core::held $design $name $leak]} continue
        set device "@n.[sizing::benches::transistor $design $name].n$type"
        lappend saves "${device}\[vds\]" "${device}\[vdss\]"
        set lower [string tolower $name]
        lappend lets "let wm_$lower = (${device}\[vds\] - ${device}\[vdss\]) * 1e3"
        lappend names window_$lower
    }
    set points $lets
    lappend points {let wi = 0} {while wi < length(v(aout))} {  let window_aout = v(aout)[wi]}
    foreach name [lrange $names 1 end] {
        lappend points "  let $name = wm_[string range $name 7 end]\[wi\]"
    }
    lappend points "  print [join $names { }]" {  let wi = wi + 1} end
    set low [expr {max($floor, $vrest - $below)}]
    set high [expr {min([dict get $corner vdd] - $headroom, $vrest + $above)}]
    return [dict create vrest_node [string range $path 6 end] vrest $vrest low [format %.4f $low] high [format %.4f $high] \
        step $step saves "save [join $saves { }]" points [join $points \n]]
}

# The points of the window bench's two sweeps as a list of {AOUT {device
# margin ...}}, ordered by AOUT. A point that lacks a held device's
# margin, a value that is not a number, or a sweep that printed no point stops.
proc sizing::window::points {output} {
    set sweeps {}
    set sweep ""
    set point {}
    foreach line [split $output \n] {
        set line [string trim $line]
        if {$line in {{window down} {window up}}} {
            if {[dict size $point] > 0} {
                dict lappend sweeps $sweep $point
                set point {}
            }
            set sweep [lindex $line 1]
            dict set sweeps $sweep {}
            continue
        }
        if {![regexp {^window_(\S+)\s*=\s*(\S+)$} $line -> name value]} continue
        if {$sweep eq ""} {
            error "sizing: the window bench printed a point before its sweep"
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "sizing: the window bench printed window_$name = $value"
        }
        if {$name eq "aout"} {
            if {[dict size $point] > 0} {
                dict lappend sweeps $sweep $point
            }
            set point [dict create aout $value margins {}]
            continue
        }
        if {[dict size $point] == 0} {
            error "sizing: the window bench printed window_$name before AOUT"
        }
        dict set point margins [string toupper $name] $value
    }
    if {[dict size $point] > 0} {
        dict lappend sweeps $sweep $point
    }
    foreach sweep {down up} {
        if {![dict exists $sweeps $sweep] || [llength [dict get $sweeps $sweep]] == 0} {
            error "sizing: the window bench printed no point of its $sweep sweep"
        }
    }
    set all [concat [lreverse [dict get $sweeps down]] [lrange [dict get $sweeps up] 1 end]]
    set names [dict keys [dict get [lindex $all 0] margins]]
    foreach point $all {
        if {[lsort [dict keys [dict get $point margins]]] ne [lsort $names]} {
            error "sizing: a point of the window bench lacks a device's margin"
        }
    }
    return $all
}

# The devices below the margin at a point, leaving out those given
proc sizing::window::failing {point {apart {}}} {
    variable margin
    set names {}
    dict for {name value} [dict get $point margins] {
        if {$value < $margin && $name ni $apart} {
            lappend names $name
        }
    }
    return $names
}

# The devices that bound no window: those below the margin at every point
# of the sweeps, then those below it at some point whose margin moves by
# less than the flat spread over the sweeps, which VREST does not move.
# No rest point mends them, so they are listed apart.
proc sizing::window::apart {points} {
    variable margin
    variable flat
    set below {}
    set unmoved {}
    foreach name [dict keys [dict get [lindex $points 0] margins]] {
        set values [lmap point $points {dict get $point margins $name}]
        set least [tcl::mathfunc::min {*}$values]
        set most [tcl::mathfunc::max {*}$values]
        if {$most < $margin} {
            lappend below $name
        } elseif {$least < $margin && $most - $least < $flat} {
            lappend unmoved $name
        }
    }
    return [concat $below $unmoved]
}

# The window of a bench's points and the rest point of AOUT: the run of
# adjacent points at which every held device keeps the margin that holds
# the rest point, or the widest run where none does, leaving out the
# devices that no rest point mends (see apart). Returns low, high, the
# devices that end the window below and above (or "sweep" where the sweep ended
# first), whether the rest lies inside, the least margin at the rest with
# its device, and the devices left out. A window that no point holds is
# empty. Where a device left out misses the margin at the rest, the least
# margin at the rest shows it; the window shows how well the rest
# reference tracks the others.
proc sizing::window::edges {points rest} {
    set apart [apart $points]
    set runs {}
    set start -1
    set count [llength $points]
    for {set i 0} {$i <= $count} {incr i} {
        set passing [expr {$i < $count && [llength [failing [lindex $points $i] $apart]] == 0}]
        if {$passing && $start < 0} {
            set start $i
        } elseif {!$passing && $start >= 0} {
            lappend runs [list $start [expr {$i - 1}]]
            set start -1
        }
    }
    # The point nearest the rest stands for it
    set nearest 0
    for {set i 1} {$i < $count} {incr i} {
        if {abs([dict get [lindex $points $i] aout] - $rest) < abs([dict get [lindex $points $nearest] aout] - $rest)} {
            set nearest $i
        }
    }
    set margins [dict get [lindex $points $nearest] margins]
    set least [sizing::report::worst $margins min]
    set result [dict create rest $rest least [dict get $margins $least] least_device $least \
        empty 1 inside 0 low "" high "" low_by "" high_by "" apart $apart]
    set chosen {}
    foreach run $runs {
        lassign $run first last
        if {$nearest >= $first && $nearest <= $last} {
            set chosen $run
            dict set result inside 1
            break
        }
        if {$chosen eq "" || [dict get [lindex $points $last] aout] - [dict get [lindex $points $first] aout]
                > [dict get [lindex $points [lindex $chosen 1]] aout] - [dict get [lindex $points [lindex $chosen 0]] aout]} {
            set chosen $run
        }
    }
    if {$chosen eq ""} {
        return $result
    }
    lassign $chosen first last
    dict set result empty 0
    dict set result low [dict get [lindex $points $first] aout]
    dict set result high [dict get [lindex $points $last] aout]
    dict set result low_by [expr {$first == 0 ? "sweep" : [join [failing [lindex $points $first-1] $apart] ,]}]
    dict set result high_by [expr {$last == $count - 1 ? "sweep" : [join [failing [lindex $points $last+1] $apart] ,]}]
    return $result
}

# Read the window bench: its figures, with AOUT at the operating point as the rest
proc sizing::window::read {names job output} {
    set figures [sizing::benches::figures $output [concat aout_dc n2_state n1_state $names]]
    dict set figures window [edges [points $output] [dict get $figures aout_dc]]
    return $figures
}
