# Multi-finger MOS with end dummies and ties

source [file join [file dirname [info script]] lib draw.tcl]

# Dummies have their gate and outer diffusion on B, so they stay off for
# either type. The tie row runs under the whole device, which keeps the far
# edge of the widest finger within the 20 um of LU.a and LU.b.
proc mos_fingers {cell params {outdir build/cells}} {
    set name mos_fingers

    # Check parameters before anything is drawn
    set p [draw::parameters $name $params {dummies 1 ties 1} {type w l fingers}]
    draw::cell_name $name $cell
    set type [dict get $p type]
    if {$type ni {sg13_lv_nmos sg13_lv_pmos}} {
        error "$name: type must be sg13_lv_nmos or sg13_lv_pmos, got '$type'"
    }
    set w [draw::length_nm $name w [dict get $p w] 0.15 15.0]
    set l [draw::length_nm $name l [dict get $p l] 0.13 20.0]
    set fingers [draw::count $name fingers [dict get $p fingers] 1 200]
    set dummies [draw::count $name dummies [dict get $p dummies] 0 4]
    set ties [dict get $p ties]
    if {$ties ni {0 1}} {
        error "$name: ties must be 0 or 1, got '$ties'"
    }
    if {[lsearch -exact [cellname list allcells] $cell] >= 0} {
        error "$name: cell '$cell' exists already in this Magic session"
    }

    # Layer names by type
    if {$type eq "sg13_lv_nmos"} {
        lassign {ndiff ndc psd psc} diffusion diffusion_contact tap tap_contact
    } else {
        lassign {pdiff pdc nsd nsc} diffusion diffusion_contact tap tap_contact
    }

    # Pitch along x: a source or drain strip, then a gate
    set strip 440
    set pitch [expr {$strip + $l}]
    set gates [expr {$fingers + 2 * $dummies}]
    set length [expr {$gates * $pitch + $strip}]

    # Widen the strips where one contact does not fit the finger
    set flare [expr {$w < 300 ? [draw::snap_up [expr {(300 - $w) / 2.0}]] : 0}]
    set top [expr {$w + $flare}]
    set bottom [expr {-$flare}]

    # Heights of the rows below and above the device
    set bar [expr {$top + 200}]
    set drain_bus [expr {$bottom - 450}]
    set source_bus [expr {$drain_bus - 550}]
    set pad [expr {$source_bus - 410}]
    set tie [expr {$pad - 500}]

    # Net of each strip and each gate
    set strip_nets {}
    for {set i 0} {$i <= $gates} {incr i} {
        set k [expr {$i - $dummies}]
        if {$k < 0 || $k > $fingers} {
            lappend strip_nets B
        } elseif {$k % 2 == 0} {
            lappend strip_nets S
        } else {
            lappend strip_nets D
        }
    }
    set gate_nets {}
    for {set j 0} {$j < $gates} {incr j} {
        set active [expr {$j >= $dummies && $j < $dummies + $fingers}]
        lappend gate_nets [expr {$active ? "G" : "B"}]
    }

    # Start a fresh cell
    cellname create $cell
    load $cell

    # Diffusion and gates
    draw::rect $diffusion 0 0 $length $w
    for {set i 0} {$i <= $gates} {incr i} {
        set x [expr {$i * $pitch}]
        set x1 [expr {$i > 0 ? $x + 70 : $x}]
        set x2 [expr {$i < $gates ? $x + $strip - 70 : $x + $strip}]
        if {$flare > 0} {
            draw::rect $diffusion $x1 $bottom $x2 $top
        }
        draw::rect $diffusion_contact [expr {$x + 140}] [expr {$bottom + 70}] \
            [expr {$x + 300}] [expr {$top - 70}]
    }
    for {set j 0} {$j < $gates} {incr j} {
        set x [expr {$j * $pitch + $strip}]
        if {[lindex $gate_nets $j] eq "G"} {
            draw::rect poly $x -180 [expr {$x + $l}] $bar
        } else {
            draw::rect poly $x [expr {$pad - 70}] [expr {$x + $l}] [expr {$w + 180}]
        }
    }

    # Gate bar and its contacts on top
    set first [expr {$dummies * $pitch + $strip + $l / 2.0}]
    set last [expr {($dummies + $fingers - 1) * $pitch + $strip + $l / 2.0}]
    set contact_x1 [draw::snap_up [expr {$first - 80}]]
    set contact_x2 [expr {[draw::snap_up [expr {$last - 80}]] + 160}]
    set bar_x1 [expr {min($dummies * $pitch + $strip, $contact_x1 - 70)}]
    set bar_x2 [expr {max(($dummies + $fingers - 1) * $pitch + $strip + $l, $contact_x2 + 70)}]
    draw::rect poly $bar_x1 $bar $bar_x2 [expr {$bar + 300}]
    draw::rect pc $contact_x1 [expr {$bar + 70}] $contact_x2 [expr {$bar + 230}]
    set centre [expr {($contact_x1 + $contact_x2) / 2}]
    set gate_x1 [expr {min($contact_x1 - 50, $centre - 200)}]
    set gate_x2 [expr {max($contact_x2 + 50, $centre + 200)}]
    draw::rect m1 $gate_x1 $bar $gate_x2 [expr {$bar + 300}]

    # Metal1 strips down to their buses
    set stripe_top [expr {$top - 20}]
    foreach net {D S} bus_y [list $drain_bus $source_bus] {
        set xs {}
        for {set i 0} {$i <= $gates} {incr i} {
            if {[lindex $strip_nets $i] ne $net} continue
            set x [expr {$i * $pitch}]
            draw::rect m1 [expr {$x + 90}] $bus_y [expr {$x + 350}] $stripe_top
            lappend xs $x
        }
        set bus_x1 [expr {[lindex $xs 0] + 90}]
        set bus_x2 [expr {[lindex $xs end] + 350}]
        if {$bus_x2 - $bus_x1 < 600} {
            set middle [expr {($bus_x1 + $bus_x2) / 2}]
            set bus_x1 [expr {$middle - 300}]
            set bus_x2 [expr {$middle + 300}]
        }
        draw::rect m2 $bus_x1 $bus_y $bus_x2 [expr {$bus_y + 300}]
        foreach x $xs {
            draw::rect via1 [expr {$x + 120}] [expr {$bus_y + 50}] \
                [expr {$x + 320}] [expr {$bus_y + 250}]
        }
        dict set buses $net [list $bus_x1 $bus_y $bus_x2 [expr {$bus_y + 300}]]
    }

    # Dummy gates and outer strips down to the B rail
    set rail_top [expr {$pad + 210}]
    for {set j 0} {$j < $gates} {incr j} {
        if {[lindex $gate_nets $j] ne "B"} continue
        set centre [expr {$j * $pitch + $strip + $l / 2.0}]
        set x1 [draw::snap_up [expr {$centre - 80}]]
        draw::rect poly [expr {$x1 - 70}] [expr {$pad - 70}] [expr {$x1 + 230}] [expr {$pad + 230}]
        draw::rect pc $x1 $pad [expr {$x1 + 160}] [expr {$pad + 160}]
    }
    for {set i 0} {$i <= $gates} {incr i} {
        if {[lindex $strip_nets $i] ne "B"} continue
        set x [expr {$i * $pitch}]
        draw::rect m1 [expr {$x + 90}] $tie [expr {$x + 350}] $stripe_top
    }
    if {$dummies > 0} {
        set left_x2 [expr {[draw::snap_up [expr {($dummies - 1) * $pitch + $strip + $l / 2.0 - 80}]] + 160}]
        draw::rect m1 90 $tie $left_x2 $rail_top
        set right_x1 [draw::snap_up [expr {($dummies + $fingers) * $pitch + $strip + $l / 2.0 - 80}]]
        draw::rect m1 $right_x1 $tie [expr {$length - 90}] $rail_top
    }

    # Tie row under the device
    draw::rect m1 0 $tie $length [expr {$tie + 300}]
    if {$ties} {
        draw::rect $tap 0 $tie $length [expr {$tie + 300}]
        draw::rect $tap_contact 140 [expr {$tie + 70}] [expr {$length - 140}] [expr {$tie + 230}]
    }
    if {$type eq "sg13_lv_pmos"} {
        draw::rect nwell -310 [expr {$tie - 310}] [expr {$length + 310}] [expr {$top + 310}]
    }

    # Ports on metal
    draw::pin D metal2 1 {*}[dict get $buses D]
    draw::pin G metal1 2 $gate_x1 $bar $gate_x2 [expr {$bar + 300}]
    draw::pin S metal2 3 {*}[dict get $buses S]
    draw::pin B metal1 4 0 $tie $length [expr {$tie + 300}]

    # Save the layout
    file mkdir $outdir
    # Saving by path renames the cell after the path, so save from the folder
    set here [pwd]
    cd $outdir
    set failed [catch {save $cell} message]
    cd $here
    if {$failed} {
        error "$name: saving $cell failed: $message"
    }

    # Write the subcircuit from the parameters
    set wu [format %g [expr {$w / 1000.0}]]
    set lu [format %g [expr {$l / 1000.0}]]
    set lines [list "* $cell: generated by cells/mos_fingers.tcl" \
        "* type $type, w $wu um, l $lu um, fingers $fingers, dummies $dummies, ties $ties" \
        ".subckt $cell D G S B"]
    for {set j 0} {$j < $gates} {incr j} {
        set left [lindex $strip_nets $j]
        set right [lindex $strip_nets [expr {$j + 1}]]
        if {$left eq "D" || $right eq "S"} {
            set terminals [list $left [lindex $gate_nets $j] $right]
        } else {
            set terminals [list $right [lindex $gate_nets $j] $left]
        }
        set label [expr {[lindex $gate_nets $j] eq "G" ? "XM$j" : "XDUMMY$j"}]
        lappend lines "$label [join $terminals] B $type w=${wu}u l=${lu}u ng=1"
    }
    lappend lines ".ends $cell"
    draw::write_reference $outdir $cell $lines
    return [file join $outdir $cell]
}
