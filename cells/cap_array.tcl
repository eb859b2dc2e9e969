# Array of cap_cmim units with a dummy ring

source [file join [file dirname [info script]] lib draw.tcl]

# The plates of every unit are inset from its MIM by 1.04 um, so a 1.64 um
# TopMetal1 strap can run in the 2.84 um gap between two MIMs and keep the
# TopMetal1 space (TM1.b) to both plates and the TopMetal1 space to MIM
# (MIM.e). PLUS leaves the array through one such gap in the ring.
proc cap_array {cell params {outdir build/own}} {
    set name cap_array

    # Check parameters before anything is drawn
    set p [draw::parameters $name $params {ring 1} {w l rows columns}]
    draw::cell_name $name $cell
    set w [draw::length_nm $name w [dict get $p w] 3.72 75.0]
    set l [draw::length_nm $name l [dict get $p l] 3.72 75.0]
    set rows [draw::count $name rows [dict get $p rows] 1 16]
    set columns [draw::count $name columns [dict get $p columns] 1 16]
    set ring [draw::choice $name ring [dict get $p ring] {0 1}]
    set grid_rows [expr {$rows + 2 * $ring}]
    set grid_columns [expr {$columns + 2 * $ring}]
    set mim_area [expr {$grid_rows * $grid_columns * $w * $l / 1e6}]
    if {$mim_area > 174800.0} {
        error [format "%s: %.0f um2 of MIM, dummies included, is above the maximum of 174800 um2 (MIM.gR)" \
            $name $mim_area]
    }
    draw::unused $name $cell

    # Spacings in nanometres
    set gap 2840
    set inset 1040
    set rim 1600
    set lead_width 1640
    set band 2000
    set via_size 620
    set via_enclosure 320
    set plate_w [expr {$w - 2 * $inset}]
    set plate_l [expr {$l - 2 * $inset}]
    set band_w [expr {min($band, $plate_w)}]
    set band_l [expr {min($band, $plate_l)}]
    set pitch_x [expr {$w + $gap}]
    set pitch_y [expr {$l + $gap}]
    set width [expr {2 * $rim + $grid_columns * $w + ($grid_columns - 1) * $gap}]
    set height [expr {2 * $rim + $grid_rows * $l + ($grid_rows - 1) * $gap}]

    # Active units inside the ring
    set active {}
    for {set r 0} {$r < $grid_rows} {incr r} {
        for {set c 0} {$c < $grid_columns} {incr c} {
            set inside [expr {$r >= $ring && $r < $ring + $rows && $c >= $ring && $c < $ring + $columns}]
            dict set active $r,$c $inside
        }
    }

    # Start a fresh cell
    cellname create $cell
    load $cell

    # Bottom plate under the whole array
    draw::rect metal5 0 0 $width $height

    # Units with their plates
    for {set r 0} {$r < $grid_rows} {incr r} {
        for {set c 0} {$c < $grid_columns} {incr c} {
            set x [expr {$rim + $c * $pitch_x}]
            set y [expr {$rim + $r * $pitch_y}]
            draw::rect mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
            draw::rect mimcc [expr {$x + $inset}] [expr {$y + $inset}] \
                [expr {$x + $w - $inset}] [expr {$y + $l - $inset}]
        }
    }

    # Band of straps across each plate, on the grid
    set band_x [expr {$inset + [draw::snap_down [expr {($plate_w - $band_w) / 2.0}]]}]
    set band_y [expr {$inset + [draw::snap_down [expr {($plate_l - $band_l) / 2.0}]]}]

    # Straps between neighbouring active plates
    for {set r 0} {$r < $grid_rows} {incr r} {
        for {set c 0} {$c < $grid_columns} {incr c} {
            if {![dict get $active $r,$c]} continue
            set x [expr {$rim + $c * $pitch_x}]
            set y [expr {$rim + $r * $pitch_y}]
            if {[dict exists $active $r,[expr {$c + 1}]] && [dict get $active $r,[expr {$c + 1}]]} {
                draw::rect metal6 [expr {$x + $w - $inset}] [expr {$y + $band_y}] \
                    [expr {$x + $pitch_x + $inset}] [expr {$y + $band_y + $band_l}]
            }
            if {[dict exists $active [expr {$r + 1}],$c] && [dict get $active [expr {$r + 1}],$c]} {
                draw::rect metal6 [expr {$x + $band_x}] [expr {$y + $l - $inset}] \
                    [expr {$x + $band_x + $band_w}] [expr {$y + $pitch_y + $inset}]
            }
        }
    }

    # Tie each dummy's plate outward to the bottom plate
    for {set r 0} {$r < $grid_rows} {incr r} {
        for {set c 0} {$c < $grid_columns} {incr c} {
            if {[dict get $active $r,$c]} continue
            set x [expr {$rim + $c * $pitch_x}]
            set y [expr {$rim + $r * $pitch_y}]
            if {$r == 0 || $r == $grid_rows - 1} {
                set x1 [expr {$x + $band_x}]
                set x2 [expr {$x1 + $band_w}]
                set via_x [expr {$x1 + [draw::snap_down [expr {($band_w - $via_size) / 2.0}]]}]
                if {$r == 0} {
                    draw::rect metal6 $x1 0 $x2 [expr {$y + $inset}]
                    set via_y $via_enclosure
                } else {
                    draw::rect metal6 $x1 [expr {$y + $l - $inset}] $x2 $height
                    set via_y [expr {$height - $via_enclosure - $via_size}]
                }
            } else {
                set y1 [expr {$y + $band_y}]
                set y2 [expr {$y1 + $band_l}]
                set via_y [expr {$y1 + [draw::snap_down [expr {($band_l - $via_size) / 2.0}]]}]
                if {$c == 0} {
                    draw::rect metal6 0 $y1 [expr {$x + $inset}] $y2
                    set via_x $via_enclosure
                } else {
                    draw::rect metal6 [expr {$x + $w - $inset}] $y1 $width $y2
                    set via_x [expr {$width - $via_enclosure - $via_size}]
                }
            }
            draw::rect via5 $via_x $via_y [expr {$via_x + $via_size}] [expr {$via_y + $via_size}]
        }
    }

    # Lead PLUS out of the top of the array
    set top_row [expr {$ring + $rows - 1}]
    set y [expr {$rim + $top_row * $pitch_y}]
    if {$ring} {
        # Run up the gap right of the middle column, between two dummies
        set c [expr {$ring + ($columns - 1) / 2}]
        set x [expr {$rim + $c * $pitch_x}]
        set lead_x1 [expr {$x + $w + ($gap - $lead_width) / 2}]
        set lead_x2 [expr {$lead_x1 + $lead_width}]
        draw::rect metal6 [expr {$x + $w - $inset}] [expr {$y + $band_y}] $lead_x2 \
            [expr {$y + $band_y + $band_l}]
        draw::rect metal6 $lead_x1 [expr {$y + $band_y}] $lead_x2 $height
    } else {
        set c [expr {($columns - 1) / 2}]
        set x [expr {$rim + $c * $pitch_x}]
        set lead_x1 [expr {$x + $band_x}]
        set lead_x2 [expr {$lead_x1 + $band_w}]
        draw::rect metal6 $lead_x1 [expr {$y + $l - $inset}] $lead_x2 $height
    }

    # Ports on metal
    draw::pin PLUS metal6 1 $lead_x1 [expr {$height - $rim}] $lead_x2 $height
    draw::pin MINUS metal5 2 0 0 $rim $rim

    # Save the layout
    draw::save_cell $name $cell $outdir

    # Write the subcircuit from the parameters
    set wu [draw::um $w]
    set lu [draw::um $l]
    set lines {}
    set unit 0
    set dummy 0
    for {set r 0} {$r < $grid_rows} {incr r} {
        for {set c 0} {$c < $grid_columns} {incr c} {
            if {[dict get $active $r,$c]} {
                lappend lines "XC[incr unit] PLUS MINUS cap_cmim w=${wu}u l=${lu}u"
            } else {
                lappend lines "XDUMMY[incr dummy] MINUS MINUS cap_cmim w=${wu}u l=${lu}u"
            }
        }
    }
    draw::write_reference $outdir $name $cell \
        "w $wu um, l $lu um, rows $rows, columns $columns, ring $ring" {PLUS MINUS} $lines
    return [file join $outdir $cell]
}
