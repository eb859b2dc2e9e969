# Finger rows, buses and tie rows of the MOS primitives

source [file join [file dirname [info script]] draw.tcl]

namespace eval rows {
    # A source or drain strip, between gates
    variable strip 440
}

# Layer names of a MOS type: diffusion, its contact, tie diffusion and its contact
proc rows::layers {type} {
    if {$type eq "sg13_lv_nmos"} {
        return {ndiff ndc psd psc}
    }
    return {pdiff pdc nsd nsc}
}

# One row of gates on one diffusion, with a Metal2 bus below the row for
# each net of its strips other than B, a gate bar above the active gates,
# and a tie row under everything. Strips and gates of the net B are tied
# down to the tie row: dummies at the ends, and isolating gates between
# strips of different nets. The row starts at x0, and its diffusion's
# bottom edge lies at y0. Returns the row's extents, the rectangle of each
# bus, the gate bar and the tie row, and each gate's drain, gate and source.
proc rows::finger_row {type w l strip_nets gate_nets buses x0 y0 {ties 1}} {
    variable strip
    lassign [layers $type] diffusion diffusion_contact tap tap_contact
    set gates [llength $gate_nets]
    if {[llength $strip_nets] != $gates + 1} {
        error "rows: $gates gates need [expr {$gates + 1}] strips, not [llength $strip_nets]"
    }
    set active_nets [lsort -unique [lmap net $gate_nets {expr {$net eq "B" ? [continue] : $net}}]]
    if {[llength $active_nets] != 1} {
        error "rows: a row has one gate net besides B, not [llength $active_nets]"
    }
    set gate_net [lindex $active_nets 0]
    foreach net [lsort -unique $strip_nets] {
        if {$net ne "B" && $net ni $buses} {
            error "rows: the strip net $net has no bus"
        }
    }
    set pitch [expr {$strip + $l}]
    set length [expr {$gates * $pitch + $strip}]

    # Widen the strips where one contact does not fit the finger
    set flare [expr {$w < 300 ? [draw::snap_up [expr {(300 - $w) / 2.0}]] : 0}]
    set top [expr {$w + $flare}]
    set bottom [expr {-$flare}]

    # Heights of the rows below and above the device. An isolating gate
    # under the gate bar ends 180 nm past the diffusion, so the bar clears it
    set isolated 0
    set seen_active 0
    for {set j 0} {$j < $gates} {incr j} {
        if {[lindex $gate_nets $j] ne "B"} {
            set seen_active 1
        } elseif {$seen_active && [lsearch -start $j -not -exact $gate_nets B] >= 0} {
            set isolated 1
        }
    }
    set bar [expr {$top + ($isolated ? 380 : 200)}]
    set bus_y [dict create]
    set y [expr {$bottom - 450}]
    foreach net $buses {
        dict set bus_y $net $y
        set lowest $y
        set y [expr {$y - 550}]
    }
    set pad [expr {$lowest - 410}]
    set tie [expr {$pad - 500}]

    # Diffusion and gates
    rect $x0 $y0 $diffusion 0 0 $length $w
    for {set i 0} {$i <= $gates} {incr i} {
        set x [expr {$i * $pitch}]
        set x1 [expr {$i > 0 ? $x + 70 : $x}]
        set x2 [expr {$i < $gates ? $x + $strip - 70 : $x + $strip}]
        if {$flare > 0} {
            rect $x0 $y0 $diffusion $x1 $bottom $x2 $top
        }
        rect $x0 $y0 $diffusion_contact [expr {$x + 140}] [expr {$bottom + 70}] [expr {$x + 300}] [expr {$top - 70}]
    }
    set first_active ""
    for {set j 0} {$j < $gates} {incr j} {
        set x [expr {$j * $pitch + $strip}]
        if {[lindex $gate_nets $j] ne "B"} {
            rect $x0 $y0 poly $x -180 [expr {$x + $l}] $bar
            if {$first_active eq ""} {
                set first_active $j
            }
            set last_active $j
        } else {
            rect $x0 $y0 poly $x [expr {$pad - 70}] [expr {$x + $l}] [expr {$w + 180}]
        }
    }

    # Gate bar and its contacts on top
    set first [expr {$first_active * $pitch + $strip + $l / 2.0}]
    set last [expr {$last_active * $pitch + $strip + $l / 2.0}]
    set contact_x1 [draw::snap_up [expr {$first - 80}]]
    set contact_x2 [expr {[draw::snap_up [expr {$last - 80}]] + 160}]
    set bar_x1 [expr {min($first_active * $pitch + $strip, $contact_x1 - 70)}]
    set bar_x2 [expr {max($last_active * $pitch + $strip + $l, $contact_x2 + 70)}]
    rect $x0 $y0 poly $bar_x1 $bar $bar_x2 [expr {$bar + 300}]
    rect $x0 $y0 pc $contact_x1 [expr {$bar + 70}] $contact_x2 [expr {$bar + 230}]
    set centre [expr {($contact_x1 + $contact_x2) / 2}]
    set gate_x1 [expr {min($contact_x1 - 50, $centre - 200)}]
    set gate_x2 [expr {max($contact_x2 + 50, $centre + 200)}]
    rect $x0 $y0 m1 $gate_x1 $bar $gate_x2 [expr {$bar + 300}]

    # Metal1 strips down to their buses
    set stripe_top [expr {$top - 20}]
    set bus_rects [dict create]
    foreach net $buses {
        set y [dict get $bus_y $net]
        set xs {}
        for {set i 0} {$i <= $gates} {incr i} {
            if {[lindex $strip_nets $i] ne $net} continue
            set x [expr {$i * $pitch}]
            rect $x0 $y0 m1 [expr {$x + 90}] $y [expr {$x + 350}] $stripe_top
            lappend xs $x
        }
        if {[llength $xs] == 0} {
            error "rows: the bus $net has no strip"
        }
        set bus_x1 [expr {[lindex $xs 0] + 90}]
        set bus_x2 [expr {[lindex $xs end] + 350}]
        if {$bus_x2 - $bus_x1 < 600} {
            set middle [expr {($bus_x1 + $bus_x2) / 2}]
            set bus_x1 [expr {$middle - 300}]
            set bus_x2 [expr {$middle + 300}]
        }
        rect $x0 $y0 m2 $bus_x1 $y $bus_x2 [expr {$y + 300}]
        foreach x $xs {
            rect $x0 $y0 via1 [expr {$x + 120}] [expr {$y + 50}] [expr {$x + 320}] [expr {$y + 250}]
        }
        dict set bus_rects $net [shift $x0 $y0 $bus_x1 $y $bus_x2 [expr {$y + 300}]]
    }

    # Gates of B down to the tie row: a poly pad and contact each
    set rail_top [expr {$pad + 210}]
    set contacts {}
    for {set j 0} {$j < $gates} {incr j} {
        if {[lindex $gate_nets $j] ne "B"} {
            lappend contacts ""
            continue
        }
        set centre [expr {$j * $pitch + $strip + $l / 2.0}]
        set x1 [draw::snap_up [expr {$centre - 80}]]
        rect $x0 $y0 poly [expr {$x1 - 70}] [expr {$pad - 70}] [expr {$x1 + 230}] [expr {$pad + 230}]
        rect $x0 $y0 pc $x1 $pad [expr {$x1 + 160}] [expr {$pad + 160}]
        lappend contacts $x1
    }

    # End dummies join the B strips at the ends in one piece each, and an
    # isolating gate between other nets gets a rail of its own
    set left 0
    while {$left < $gates && [lindex $gate_nets $left] eq "B" && [lindex $strip_nets $left] eq "B"} {
        incr left
    }
    set right $gates
    while {$right > $left && [lindex $gate_nets [expr {$right - 1}]] eq "B" && [lindex $strip_nets $right] eq "B"} {
        incr right -1
    }
    if {$left > 0} {
        rect $x0 $y0 m1 90 $tie [expr {[lindex $contacts [expr {$left - 1}]] + 160}] $rail_top
    }
    if {$right < $gates} {
        rect $x0 $y0 m1 [lindex $contacts $right] $tie [expr {$length - 90}] $rail_top
    }
    for {set j $left} {$j < $right} {incr j} {
        if {[lindex $gate_nets $j] ne "B"} continue
        set x1 [lindex $contacts $j]
        rect $x0 $y0 m1 [expr {$x1 - 50}] $tie [expr {$x1 + 210}] $rail_top
    }

    # Strips of B down to the tie row
    for {set i 0} {$i <= $gates} {incr i} {
        if {[lindex $strip_nets $i] ne "B"} continue
        set x [expr {$i * $pitch}]
        rect $x0 $y0 m1 [expr {$x + 90}] $tie [expr {$x + 350}] $stripe_top
    }

    # Tie row under the device
    rect $x0 $y0 m1 0 $tie $length [expr {$tie + 300}]
    if {$ties} {
        rect $x0 $y0 $tap 0 $tie $length [expr {$tie + 300}]
        rect $x0 $y0 $tap_contact 140 [expr {$tie + 70}] [expr {$length - 140}] [expr {$tie + 230}]
    }

    # Each gate's drain, gate and source, the drain on the left or on D
    set devices {}
    for {set j 0} {$j < $gates} {incr j} {
        set left [lindex $strip_nets $j]
        set right [lindex $strip_nets [expr {$j + 1}]]
        lappend devices [list $left [lindex $gate_nets $j] $right]
    }
    return [dict create x1 $x0 x2 [expr {$x0 + $length}] \
        y1 [expr {$y0 + $tie}] y2 [expr {$y0 + $bar + 300}] \
        top [expr {$y0 + $top}] bottom [expr {$y0 + $bottom}] pitch $pitch \
        buses $bus_rects gate_net $gate_net \
        bar [shift $x0 $y0 $gate_x1 $bar $gate_x2 [expr {$bar + 300}]] \
        tie [shift $x0 $y0 0 $tie $length [expr {$tie + 300}]] devices $devices]
}

# A rectangle moved by an offset
proc rows::shift {x0 y0 x1 y1 x2 y2} {
    return [list [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]]
}

# Paint a rectangle given relative to an offset
proc rows::rect {x0 y0 layer x1 y1 x2 y2} {
    draw::rect $layer {*}[shift $x0 $y0 $x1 $y1 $x2 $y2]
}

# A Metal2 pad with via1 on a Metal1 rectangle, and via2 and Metal3 on
# top, centred at x, y
proc rows::stack {x y} {
    # Metal2 of 0.4 by 0.4 um keeps above the 0.144 um2 of M2.d
    draw::rect m2 [expr {$x - 200}] [expr {$y - 200}] [expr {$x + 200}] [expr {$y + 200}]
    draw::rect via1 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
    via2 $x $y
}

# Via2 and Metal3 on a Metal2 bus, centred at x, y
proc rows::via2 {x y} {
    draw::rect via2 [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
    draw::rect m3 [expr {$x - 150}] [expr {$y - 150}] [expr {$x + 150}] [expr {$y + 150}]
}

# A vertical Metal3 strap at x from y1 to y2
proc rows::strap {x y1 y2} {
    draw::rect m3 [expr {$x - 150}] [expr {min($y1, $y2) - 150}] [expr {$x + 150}] [expr {max($y1, $y2) + 150}]
}
