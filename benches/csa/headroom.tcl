# Headroom bench: VDS - VDSsat of the held transistors at the rest

namespace eval headroom {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable schematic [file join $root blocks csa csa.spice]
    # A transistor with its gate on one of these is a dummy
    variable supplies {VDD VSS VREF}
}
foreach library {reference corners runner sweep tables core benches evaluate report targets feedback netlist} {
    source [file join $headroom::root sizing lib $library.tcl]
}
source [file join $headroom::root benches csa lookup.tcl]

# The schematic's transistors that the sizing study holds to the margin
# at a leakage into AIN in A, as schematic devices of the lookup
proc headroom::held {schematic leak} {
    set design [dict create devices [dict get [sizing::netlist::parse $schematic] devices]]
    set specs [lookup::schematic $schematic]
    set held {}
    foreach device [dict get $design devices] {
        if {[dict get $device kind] ne "mos"} continue
        if {[sizing::core::held $design [dict get $device name] $leak]} {
            lappend held [lookup::named $specs X[dict get $device name]]
        }
    }
    if {[llength $held] == 0} {
        error "headroom: $schematic has no transistor held to the margin"
    }
    return $held
}

# The fingers of each held transistor in a netlist's text, as a list of
# pairs of the schematic name and one MOS line of the lookup. Every held
# transistor that is not found stops, with all their messages.
proc headroom::fingers {devices held} {
    set messages {}
    set pairs {}
    foreach spec $held {
        if {[catch {lookup::find $devices $spec} found]} {
            lappend messages [regsub {^lookup: } $found {}]
            continue
        }
        foreach device [dict get $found fingers] {
            lappend pairs [list [dict get $spec name] $device]
        }
    }
    if {[llength $messages] > 0} {
        error "headroom: [join $messages "\nheadroom: "]"
    }
    return $pairs
}

# The operating-point deck, which prints margin_N in mV for the Nth pair
proc headroom::deck {header netlist leak pairs} {
    set lines [list \
        "* Headroom bench: VDS - VDSsat of the held transistors at the rest" \
        ".include $header" \
        ".include $netlist" \
        "* The DC feedback runs at pA, so the solver's conductance to ground must be far below 1 pS" \
        ".option gmin=1e-14" \
        "Vdd vdd 0 dc {vdd}" \
        "Vref vref 0 dc {vdd}" \
        "Ibias vdd ibias dc 6.4u" \
        "Xdut ain aout vdd vref 0 ibias csa" \
        "Cd ain vref {cd}" \
        "Cl aout 0 {cl}" \
        "Ileak 0 ain dc [format %.6g $leak]" \
        ".control" \
        "op" \
        "* Stop unless this is the working point. Over the seven corners and 30" \
        "* samples it draws 64.5 uA (tt, sample 25) to 70.4 uA into VREF, where a" \
        "* bias-off state or the snapshot of a failed Newton solve draws a few uA at" \
        "* most (signoff run signoff/csa.toml at c118425). The bound is half the least" \
        "let vref_current = 0" \
        "let vref_current = -i(vref) * 1e6" \
        "if not (vref_current >= 32)" \
        {  echo "Error: operating point refused, $&vref_current uA into VREF, under the working point's bound of 32 uA"} \
        "  quit 1" \
        "end"]
    set index 0
    foreach pair $pairs {
        set device [lindex $pair 1]
        set at "@n.[string tolower [join [concat xdut [dict get $device path]] .]].n[dict get $device model]"
        lappend lines "let margin_$index = (${at}\[vds\] - ${at}\[vdss\]) * 1e3" "print margin_$index"
        incr index
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# The margins that ngspice printed, one for each pair in order
proc headroom::margins {log count} {
    set values {}
    foreach line [split $log \n] {
        if {[regexp {^margin_(\d+) = (\S+)$} $line -> index value]} {
            if {[dict exists $values $index]} {
                error "headroom: ngspice printed margin_$index twice"
            }
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "headroom: ngspice printed margin_$index = $value"
            }
            dict set values $index $value
        }
    }
    set margins {}
    for {set index 0} {$index < $count} {incr index} {
        if {![dict exists $values $index]} {
            error "headroom: ngspice printed no margin_$index"
        }
        lappend margins [dict get $values $index]
    }
    return $margins
}

# The least of a list of pairs of a transistor and a margin in mV, as the
# pair; the first of equal margins
proc headroom::least {margins} {
    set least {}
    foreach pair $margins {
        lassign $pair name value
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "headroom: the margin of $name is $value"
        }
        if {$least eq "" || $value < [lindex $least 1]} {
            set least $pair
        }
    }
    if {$least eq ""} {
        error "headroom: no margin to compare"
    }
    return $least
}

# Run the bench in SIGNOFF_DIR on SIGNOFF_NETLIST, print each finger's
# margin and the least over the held transistors
proc headroom::main {} {
    variable schematic
    variable supplies
    foreach name {SIGNOFF_DIR SIGNOFF_NETLIST SIGNOFF_HEADER} {
        if {![info exists ::env($name)]} {
            error "headroom: $name is not set"
        }
    }
    set word [expr {[info exists ::env(SIGNOFF_LEAK)] ? $::env(SIGNOFF_LEAK) : 0}]
    if {[catch {lookup::number $word} leak]} {
        error "headroom: SIGNOFF_LEAK is $word, not a current"
    }

    # Find the held transistors' fingers
    set handle [open $::env(SIGNOFF_NETLIST)]
    set text [read $handle]
    close $handle
    if {[catch {lookup::devices $text} devices]} {
        error "headroom: [regsub {^lookup: } $devices {}]"
    }
    set held [held $schematic $leak]
    set pairs [fingers [dict get $devices mos] $held]
    set sorted [lookup::classify [dict get $devices mos] [lookup::schematic $schematic] $supplies]
    puts "found [llength $pairs] fingers of [llength $held] held transistors at $word A of leakage,\
        beside [llength [dict get $sorted dummies]] dummies"
    foreach line [dict get $sorted unmatched] {
        puts "matches no transistor of the schematic: $line"
    }

    # Run the operating point
    set folder $::env(SIGNOFF_DIR)
    set handle [open [file join $folder headroom.sp] w]
    puts $handle [deck $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $leak $pairs]
    close $handle
    set ::env(OMP_NUM_THREADS) 1
    cd $folder
    set failed [catch {exec ngspice -b headroom.sp > headroom.log 2>@1} message]
    set handle [open headroom.log]
    set log [read $handle]
    close $handle
    if {[regexp -line {^.*(Error|error:).*$} $log line]} {
        error "headroom: ngspice reported: $line"
    }
    if {$failed} {
        error "headroom: ngspice failed: $message"
    }

    # Report each finger and the least
    set margins {}
    foreach pair $pairs value [margins $log [llength $pairs]] {
        lassign $pair name device
        puts [format "margin of %s finger %s: %s mV" $name [join [dict get $device path] .] $value]
        lappend margins [list $name $value]
    }
    lassign [least $margins] name value
    puts "least headroom at $name"
    puts "headroom = $value"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {headroom::main} message]} {
        puts stderr $message
        exit 1
    }
}
