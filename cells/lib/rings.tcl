# Closed tie rings of the guard-ring primitives

source [file join [file dirname [info script]] draw.tcl]

# A closed ring of tie diffusion with a row of contacts and Metal1 over it,
# around an inner clear area of w by h, the ring width wide, from the
# origin. A well of the given layer, if any, covers the ring with a margin
# on both edges. Returns the outer extents and the Metal1 rectangle of
# the bottom side.
namespace eval rings {}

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
