# Closed tie rings of the guard-ring primitives

source [file join [file dirname [info script]] draw.tcl]

namespace eval rings {}

# A closed ring of tie diffusion with a row of contacts and Metal1 over it,
# around an inner clear area of w by h, the ring width wide, from the
# origin. A well of the given layer, if any, covers the ring with a margin
# on both edges. Returns the outer extents and the Metal1 rectangle of
# the bottom side.
proc rings::ring {w h width diffusion contact {well ""} {margin 0}} {
    set outer_w [expr {$w + 2 * $width}]
    set outer_h [expr {$h + 2 * $width}]
    set sides [list \
        [list 0 0 $outer_w $width] \
        [list 0 [expr {$outer_h - $width}] $outer_w $outer_h] \
        [list 0 0 $width $outer_h] \
        [list [expr {$outer_w - $width}] 0 $outer_w $outer_h]]
    foreach side $sides {
        lassign $side x1 y1 x2 y2
        draw::rect $diffusion $x1 $y1 $x2 $y2
        draw::rect m1 $x1 $y1 $x2 $y2
        draw::rect $contact [expr {$x1 + 70}] [expr {$y1 + 70}] [expr {$x2 - 70}] [expr {$y2 - 70}]
        if {$well ne ""} {
            draw::rect $well [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
        }
    }
    return [dict create x2 $outer_w y2 $outer_h bottom [lindex $sides 0]]
}

# A ring cell: its parameters w and h (the inner area, at least minimum
# um) and width checked, the ring drawn of the layers given (diffusion,
# contact, and a well with its margin or none), the port labelled on the
# bottom side's Metal1, the cell saved and its subcircuit written
proc rings::cell {name cell params outdir minimum layers port} {
    set p [draw::parameters $name $params {width 0.3} {w h}]
    draw::cell_name $name $cell
    set w [draw::length_nm $name w [dict get $p w] $minimum 500.0]
    set h [draw::length_nm $name h [dict get $p h] $minimum 500.0]
    set width [draw::length_nm $name width [dict get $p width] 0.3 5.0]
    draw::unused $name $cell

    # Start a fresh cell and draw the ring
    cellname create $cell
    load $cell
    set ring [rings::ring $w $h $width {*}$layers]
    draw::pin $port metal1 1 {*}[dict get $ring bottom]
    draw::save_cell $name $cell $outdir

    # Write the subcircuit from the parameters
    draw::write_reference $outdir $name $cell \
        "inner [draw::um $w] um by [draw::um $h] um, ring [draw::um $width] um wide" [list $port] {}
    return [file join $outdir $cell]
}
