# The settle bench's verdict on the block at ss_hot with +1 nA, at the short
# form's time step and at a quarter of it

package require tcltest
namespace import tcltest::*
configure -verbose pe

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib spice.tcl]
set folder [file join $root build tests csa_settle]
puts "running the settle bench on the block in $folder"

# The settle bench on the block at ss_hot (85 C, 1.2 V) with +1 nA into AIN,
# as signoff hooks it up, over the given span at the given count of points
proc settle_deck {bench span points} {
    global root
    set handle [open $bench]
    set text [read $handle]
    close $handle
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set replacements [list \
        {.include ../../blocks/csa/csa.spice} \
            ".include [file join $root blocks csa csa.spice]" \
        {.param cd=5p cl=0.5p leak=0} {.param cd=5p cl=0.5p leak=1n}]
    foreach {old new} $replacements {
        set index [string first $old $text]
        if {$index < 0} {
            error "[file tail $bench] has no line $old"
        }
        set text [string replace $text $index [expr {$index + [string length $old] - 1}] $new]
    }
    if {![regsub {\nlet span = \S+\nlet points = \S+\n} $text \
            "\nlet span = $span\nlet points = $points\n" text]} {
        error "[file tail $bench] has no counts of the short form"
    }
    set lines [split $text \n]
    set header [list [lindex $lines 0] \
        ".lib [file join $models cornerMOSlv.lib] mos_ss" \
        ".lib [file join $models cornerRES.lib] res_typ" \
        ".lib [file join $models cornerCAP.lib] cap_typ" \
        {.temp 85} {.param vdd=1.2} {.option seed=1}]
    return [join [concat $header [lrange $lines 1 end]] \n]
}

# Run the deck once for each count and keep what ngspice printed
proc settle_run {points} {
    global folder outputs root
    if {![info exists outputs($points)]} {
        set outputs($points) [spice::run [file join $folder points_$points] \
            [settle_deck [file join $root benches csa settle.sp] 30m $points]]
    }
    return $outputs($points)
}

if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}

test csa_settle-1.1 {at the short form's 2.5 us step the extreme lies before the last tenth of the 30 ms span} -body {
    set extreme [spice::figure [settle_run 12000] extreme_at]
    puts [format "  extreme at %.4f of the span" $extreme]
    expr {$extreme <= 0.9}
} -result 1

test csa_settle-1.2 {at a quarter of that step, 0.625 us, the extreme also lies before the last tenth} -body {
    set extreme [spice::figure [settle_run 48000] extreme_at]
    puts [format "  extreme at %.4f of the span" $extreme]
    expr {$extreme <= 0.9}
} -result 1

test csa_settle-1.3 {the undershoot at the two steps agrees within 0.5 % of the step, a tenth of its 5 % limit} -body {
    set coarse [spice::figure [settle_run 12000] undershoot]
    set fine [spice::figure [settle_run 48000] undershoot]
    puts [format "  undershoot %.3f %% at 2.5 us, %.3f %% at 0.625 us" $coarse $fine]
    expr {abs($coarse - $fine) <= 0.5}
} -result 1

test csa_settle-2.1 {a bench without the block's include stops} -body {
    settle_deck [file join $here cases csa settle_without_include.sp] 30m 12000
} -returnCodes error -result {settle_without_include.sp has no line .include ../../blocks/csa/csa.spice}

test csa_settle-2.2 {a bench without the counts of the short form stops} -body {
    settle_deck [file join $here cases csa settle_without_counts.sp] 30m 12000
} -returnCodes error -result {settle_without_counts.sp has no counts of the short form}

cleanupTests
