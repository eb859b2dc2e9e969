# Headroom lines of the pulse bench

namespace eval headroom {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}
foreach library {reference corners runner sweep tables core benches evaluate report targets feedback netlist} {
    source [file join $headroom::root sizing lib $library.tcl]
}

# Lines that give the least VDS - VDSsat in mV of the transistors that the
# study holds to the margin at the bench's leakage, and the one that has it.
# A transistor that ngspice cannot find leaves its margin at -1e6 mV, so
# that the row fails rather than skipping it.
proc headroom_lines {netlist} {
    set design [dict create devices [dict get [sizing::netlist::parse $netlist] devices]]
    set groups {always {} plus {} minus {}}
    foreach device [dict get $design devices] {
        if {[dict get $device kind] ne "mos"} continue
        set rule [sizing::core::margin_rule $design [dict get $device name]]
        if {$rule in {resistor capacitor}} continue
        if {$rule ne "always"} {
            set rule [expr {$rule > 0 ? "plus" : "minus"}]
        }
        dict lappend groups $rule $device
    }
    if {[llength [dict get $groups always]] == 0} {
        error "headroom: $netlist has no transistor held at every leakage"
    }
    set lines [list "let headroom = 1e6" "set least = none"]
    foreach {rule condition} {always "" plus "leak_now > 0" minus "leak_now < 0"} {
        set body {}
        foreach device [dict get $groups $rule] {
            set at "@n.[lindex [sizing::benches::instances $device xdut] 0].n[dict get $device type]"
            lappend body "let margin = -1e6" "let margin = ($at\[vds\] - $at\[vdss\]) * 1e3" \
                "if margin < headroom" "  let headroom = margin" "  set least = X[dict get $device name]" "end"
        }
        if {[llength $body] == 0} continue
        if {$condition eq ""} {
            lappend lines {*}$body
        } else {
            lappend lines "if $condition" {*}[lmap line $body {string cat "  " $line}] "end"
        }
    }
    lappend lines "echo least headroom at \$least"
    return $lines
}

# Write the lines between the markers of a bench
proc write_headroom {bench netlist} {
    set handle [open $bench]
    set text [read $handle]
    close $handle
    set begin "* headroom begin\n"
    set end "* headroom end\n"
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        error "headroom: $bench has no headroom markers"
    }
    set lines [join [headroom_lines $netlist] \n]
    set text "[string range $text 0 [expr {$first + [string length $begin] - 1}]]$lines\n[string range $text $last end]"
    set handle [open $bench w]
    puts -nonewline $handle $text
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set bench [file join $headroom::root benches csa pulse.sp]
    write_headroom $bench [file join $headroom::root blocks csa csa.spice]
    puts "wrote the headroom lines of $bench"
}
