# Cascoded N:1 current mirror with ties

source [file join [file dirname [info script]] lib rows.tcl]

# The mirror's units are two fingers each, a drain between two sources,
# so that the output has N times the reference's fingers. The reference
# unit sits among the output units in both rows, and dummies end each row.
# The cascode row's output and reference units share no strip: an
# isolating gate on B stands between them. The bottom devices' gates are on
# IN, the reference's cascode drain, and the cascodes' gates on VC.
proc mirror_cascoded {cell params {outdir build/own}} {
    set name mirror_cascoded

    # Check parameters before anything is drawn
    set p [draw::parameters $name $params {dummies 1 ties 1} {type w l ratio lc}]
    draw::cell_name $name $cell
    set type [draw::choice $name type [dict get $p type] {sg13_lv_nmos sg13_lv_pmos}]
    set w [draw::length_nm $name w [dict get $p w] 0.15 10.0]
    set l [draw::length_nm $name l [dict get $p l] 0.13 10.0]
    set lc [draw::length_nm $name lc [dict get $p lc] 0.13 10.0]
    set ratio [draw::count $name ratio [dict get $p ratio] 1 24]
    set dummies [draw::count $name dummies [dict get $p dummies] 1 4]
    set ties [draw::choice $name ties [dict get $p ties] {0 1}]
    draw::unused $name $cell

    # Units in order, the reference among the outputs
    set left [expr {$ratio / 2}]
    set units [concat [lrepeat $left O] R [lrepeat [expr {$ratio - $left}] O]]

    # Bottom row: sources shared, a drain each unit
    set ends [lrepeat $dummies B]
    set strips $ends
    foreach unit $units {
        lappend strips S [expr {$unit eq "R" ? "XR" : "XO"}]
    }
    lappend strips S {*}$ends
    set gates [concat $ends [lrepeat [expr {2 * [llength $units]}] IN] $ends]

    # Cascode row: outputs share their sources, the reference stands apart
    set cascode_strips $ends
    set cascode_gates $ends
    set previous ""
    foreach unit $units {
        lassign [expr {$unit eq "R" ? "XR IN" : "XO OUT"}] source drain
        if {$previous eq ""} {
            lappend cascode_strips $source
        } elseif {$previous ne $unit} {
            lappend cascode_gates B
            lappend cascode_strips $source
        }
        lappend cascode_strips $drain $source
        lappend cascode_gates VC VC
        set previous $unit
    }
    lappend cascode_strips {*}$ends
    lappend cascode_gates {*}$ends

    # Line the rows up on the reference's middle strip
    set pitch [expr {$rows::strip + $l}]
    set cascode_pitch [expr {$rows::strip + $lc}]
    set middle [expr {$dummies + 2 * $left + 1}]
    set cascode_middle [lsearch -exact $cascode_strips IN]
    set x0 [expr {max(0, $cascode_middle * $cascode_pitch - $middle * $pitch)}]
    set cascode_x0 [expr {$x0 + $middle * $pitch - $cascode_middle * $cascode_pitch}]
    set centre [expr {$x0 + $middle * $pitch + 220}]

    # Start a fresh cell and draw both rows
    cellname create $cell
    load $cell
    set bottom [rows::finger_row $type $w $l $strips $gates {XR XO S} $x0 0 $ties]
    set flare [expr {[dict get $bottom bottom] < 0 ? -[dict get $bottom bottom] : 0}]
    set cascode_y0 [expr {[dict get $bottom y2] + 400 + 3010 + $flare}]
    set cascode [rows::finger_row $type $w $lc $cascode_strips $cascode_gates {XR XO OUT IN} \
        $cascode_x0 $cascode_y0 $ties]
    if {[dict get $cascode y1] < [dict get $bottom y2] + 400} {
        error "$name: the cascode row overlaps the bottom row"
    }

    # IN: the reference's cascode drain to the bottom gates
    lassign [dict get $cascode buses IN] - y1 - y2
    set in_y [expr {($y1 + $y2) / 2}]
    lassign [dict get $bottom bar] - y1 - y2
    set bar_y [expr {($y1 + $y2) / 2}]
    rows::via2 $centre $in_y
    rows::stack $centre $bar_y
    rows::strap $centre $bar_y $in_y

    # XR: the reference's two devices, one cascode pitch left of the middle
    set xr [expr {$centre - $cascode_pitch}]
    lassign [dict get $bottom buses XR] bx1 by1 bx2 by2
    draw::rect m2 [expr {min($bx1, $xr - 150)}] $by1 $bx2 $by2
    lassign [dict get $cascode buses XR] - cy1 - cy2
    rows::via2 $xr [expr {($by1 + $by2) / 2}]
    rows::via2 $xr [expr {($cy1 + $cy2) / 2}]
    rows::strap $xr [expr {($by1 + $by2) / 2}] [expr {($cy1 + $cy2) / 2}]

    # XO: the outputs' devices, at the first output strip of both rows
    lassign [dict get $bottom buses XO] bx1 by1 - by2
    lassign [dict get $cascode buses XO] cx1 cy1 - cy2
    set xo [expr {max($bx1, $cx1) + 130}]
    rows::via2 $xo [expr {($by1 + $by2) / 2}]
    rows::via2 $xo [expr {($cy1 + $cy2) / 2}]
    rows::strap $xo [expr {($by1 + $by2) / 2}] [expr {($cy1 + $cy2) / 2}]

    # B: both tie rows, at the left dummies
    lassign [dict get $bottom tie] tx1 ty1 - ty2
    lassign [dict get $cascode tie] ux1 uy1 - uy2
    set xb [expr {max($tx1, $ux1) + 220}]
    rows::stack $xb [expr {($ty1 + $ty2) / 2}]
    rows::stack $xb [expr {($uy1 + $uy2) / 2}]
    rows::strap $xb [expr {($ty1 + $ty2) / 2}] [expr {($uy1 + $uy2) / 2}]

    # Well around both rows
    set x1 [expr {min([dict get $bottom x1], [dict get $cascode x1])}]
    set x2 [expr {max([dict get $bottom x2], [dict get $cascode x2])}]
    if {$type eq "sg13_lv_pmos"} {
        draw::rect nwell [expr {$x1 - 310}] [expr {[dict get $bottom y1] - 310}] \
            [expr {$x2 + 310}] [expr {[dict get $cascode top] + 310}]
    }

    # Ports on metal, each on a piece of its bus that holds no via, since
    # a label over a via was moved off its metal on the way to LVS
    lassign [dict get $cascode buses IN] x1 y1 - y2
    draw::pin IN metal2 1 $x1 $y1 [expr {$centre - 100}] $y2
    set outs [lsearch -all -exact $cascode_strips OUT]
    set first [expr {$cascode_x0 + [lindex $outs 0] * $cascode_pitch}]
    lassign [dict get $cascode buses OUT] - y1 - y2
    draw::pin OUT metal2 2 [expr {$first + 320}] $y1 [expr {$first + $cascode_pitch + 120}] $y2
    draw::pin VC metal1 3 {*}[dict get $cascode bar]
    set sources [lsearch -all -exact $strips S]
    set first [expr {$x0 + [lindex $sources 0] * $pitch}]
    lassign [dict get $bottom buses S] - y1 - y2
    draw::pin S metal2 4 [expr {$first + 320}] $y1 [expr {$first + $pitch + 120}] $y2
    lassign [dict get $bottom tie] - y1 x2 y2
    draw::pin B metal1 5 [expr {$xb + 400}] $y1 $x2 $y2

    # Save the layout
    draw::save_cell $name $cell $outdir

    # Write the subcircuit from the parameters
    set wu [draw::um $w]
    set lu [draw::um $l]
    set lcu [draw::um $lc]
    set lines {}
    set index 0
    foreach row [list $bottom $cascode] length [list $lu $lcu] prefix {XM XC} {
        foreach device [dict get $row devices] {
            lassign $device left gate right
            set label [expr {$gate eq "B" ? "XDUMMY$index" : "$prefix$index"}]
            lappend lines "$label $left $gate $right B $type w=${wu}u l=${length}u ng=1"
            incr index
        }
    }
    draw::write_reference $outdir $name $cell \
        "type $type, w $wu um, l $lu um, ratio $ratio, cascode l $lcu um, dummies $dummies, ties $ties" \
        {IN OUT VC S B} $lines
    return [file join $outdir $cell]
}
