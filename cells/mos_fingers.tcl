# Multi-finger MOS with end dummies and ties

source [file join [file dirname [info script]] lib rows.tcl]

# Dummies have their gate and outer diffusion on B, so they stay off for
# either type. The tie row runs under the whole device, which keeps the far
# edge of the widest finger within the 20 um of LU.a and LU.b.
proc mos_fingers {cell params {outdir build/own}} {
    set name mos_fingers

    # Check parameters before anything is drawn
    set p [draw::parameters $name $params {dummies 1 ties 1} {type w l fingers}]
    draw::cell_name $name $cell
    set type [draw::choice $name type [dict get $p type] {sg13_lv_nmos sg13_lv_pmos}]
    set w [draw::length_nm $name w [dict get $p w] 0.15 15.0]
    set l [draw::length_nm $name l [dict get $p l] 0.13 20.0]
    set fingers [draw::count $name fingers [dict get $p fingers] 1 200]
    set dummies [draw::count $name dummies [dict get $p dummies] 0 4]
    set ties [draw::choice $name ties [dict get $p ties] {0 1}]
    draw::unused $name $cell

    # Net of each strip and each gate
    set gates [expr {$fingers + 2 * $dummies}]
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

    # Start a fresh cell and draw the row
    cellname create $cell
    load $cell
    set row [rows::finger_row $type $w $l $strip_nets $gate_nets {D S} 0 0 $ties]
    if {$type eq "sg13_lv_pmos"} {
        draw::rect nwell [expr {[dict get $row x1] - 310}] [expr {[dict get $row y1] - 310}] \
            [expr {[dict get $row x2] + 310}] [expr {[dict get $row top] + 310}]
    }

    # Ports on metal
    draw::pin D metal2 1 {*}[dict get $row buses D]
    draw::pin G metal1 2 {*}[dict get $row bar]
    draw::pin S metal2 3 {*}[dict get $row buses S]
    draw::pin B metal1 4 {*}[dict get $row tie]

    # Save the layout
    draw::save_cell $name $cell $outdir

    # Write the subcircuit from the parameters
    set wu [draw::um $w]
    set lu [draw::um $l]
    set lines {}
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
    draw::write_reference $outdir $name $cell \
        "type $type, w $wu um, l $lu um, fingers $fingers, dummies $dummies, ties $ties" {D G S B} $lines
    return [file join $outdir $cell]
}
