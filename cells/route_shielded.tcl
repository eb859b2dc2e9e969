# Shielded route segment

source [file join [file dirname [info script]] lib draw.tcl]

# The shield wires lie beside the signal on its metal and, where asked, a
# plane on the metal below joins them through vias at both ends. Without
# the plane a strip on the metal below joins them at the left end. A
# victim wire beyond the upper shield, on the signal's metal, serves the
# characterisation of the coupling.
proc route_shielded {cell params {outdir build/own}} {
    set name route_shielded

    # Check parameters before anything is drawn
    set p [draw::parameters $name $params {metal 3 width 0.3 spacing 0.3 shield_width 0.3 plane 1 shields 1 victim 0} {length}]
    draw::cell_name $name $cell
    set metal [draw::choice $name metal [dict get $p metal] {3 4}]
    set length [draw::length_nm $name length [dict get $p length] 2.0 500.0]
    set width [draw::length_nm $name width [dict get $p width] 0.3 5.0]
    set spacing [draw::length_nm $name spacing [dict get $p spacing] 0.3 5.0]
    set shield_width [draw::length_nm $name shield_width [dict get $p shield_width] 0.3 5.0]
    set victim [expr {[dict get $p victim] == 0 ? 0 : [draw::length_nm $name victim [dict get $p victim] 0.3 20.0]}]
    set plane [draw::choice $name plane [dict get $p plane] {0 1}]
    set shields [draw::choice $name shields [dict get $p shields] {0 1}]
    if {!$shields && $plane} {
        error "$name: a plane needs the shields; give plane 0 with shields 0"
    }
    draw::unused $name $cell
    set wire m$metal
    set below m[expr {$metal - 1}]
    set via via[expr {$metal - 1}]

    # Start a fresh cell and draw the signal
    cellname create $cell
    load $cell
    draw::rect $wire 0 0 $length $width
    set low [list 0 [expr {-$spacing - $shield_width}] $length [expr {-$spacing}]]
    set high [list 0 [expr {$width + $spacing}] $length [expr {$width + $spacing + $shield_width}]]

    # Shields, and what joins them on the metal below
    if {$shields} {
        draw::rect $wire {*}$low
        draw::rect $wire {*}$high
        set ends [list 150]
        if {$plane} {
            draw::rect $below 0 [lindex $low 1] $length [lindex $high 3]
            lappend ends [expr {$length - 350}]
        } else {
            draw::rect $below 0 [lindex $low 1] 500 [lindex $high 3]
        }
        foreach x $ends {
            foreach shield [list $low $high] {
                set centre [expr {([lindex $shield 1] + [lindex $shield 3]) / 2}]
                draw::rect $via $x [expr {$centre - 100}] [expr {$x + 200}] [expr {$centre + 100}]
            }
        }
    }

    # Victim beyond the upper shield's place
    if {$victim > 0} {
        set y [expr {[lindex $high 3] + $victim}]
        draw::rect $wire 0 $y $length [expr {$y + $width}]
    }

    # Ports on metal
    set layer metal$metal
    set index 1
    draw::pin SIG $layer $index 0 0 $length $width
    set ports SIG
    if {$shields} {
        draw::pin SHIELD $layer [incr index] {*}$low
        lappend ports SHIELD
    }
    if {$victim > 0} {
        draw::pin VICTIM $layer [incr index] 0 $y $length [expr {$y + $width}]
        lappend ports VICTIM
    }
    draw::save_cell $name $cell $outdir

    # Write the subcircuit from the parameters
    draw::write_reference $outdir $name $cell \
        "Metal$metal, [draw::um $length] um long, shields $shields, plane $plane, victim [draw::um $victim] um beyond" \
        $ports {}
    return [file join $outdir $cell]
}
