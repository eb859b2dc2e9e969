# Benches of the sizing schematic

namespace eval sizing::benches {
    variable here [file join [file dirname [file dirname [file normalize [info script]]]] benches]
    variable kinds {op loop cf pulse noise psrr vref}
    variable loads {{0 0} {0 0.5p} {5p 0} {5p 0.5p}}
}

# Text of a file of the benches folder
proc sizing::benches::template {name} {
    variable here
    set path [file join $here $name]
    if {![file readable $path]} {
        error "sizing: no bench template $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [string trimright $text \n]
}

# A net of a design as a bench names it below the instance Xcore: an
# inner net of a part of the block's netlist lies below the part's instance
proc sizing::benches::net {design net} {
    if {[dict exists $design nets $net]} {
        return xcore.[dict get $design nets $net]
    }
    return xcore.$net
}

# The instances of a device below the bench's instance of the design,
# Xcore by default: one for each unit of a capacitor of the block's
# netlist, whose devices lie below their part's instance
proc sizing::benches::instances {device {top xcore}} {
    set name x[string tolower [dict get $device name]]
    if {![dict exists $device part]} {
        return [list $top.$name]
    }
    set path $top.[dict get $device part].$name
    if {[dict exists $device flat]} {
        set path $top.x[dict get $device part]_$name
    }
    if {[dict get $device kind] ne "mim"} {
        return [list $path]
    }
    set result {}
    for {set i 1} {$i <= [dict get $device units]} {incr i} {
        lappend result $path$i
    }
    return $result
}

# The instance of a design's transistor below the bench's instance of the design
proc sizing::benches::transistor {design name {top xcore}} {
    foreach device [dict get $design devices] {
        if {[dict get $device name] eq $name && [dict get $device kind] eq "mos"} {
            return [lindex [instances $device $top] 0]
        }
    }
    error "sizing: no transistor $name in the design"
}

# Lines that print AOUT, N2 and N1 after an operating point, for the check
# that every bench found the same one, the current of each transistor of
# the DC feedback, and the saturation margin in mV of each transistor that
# serves as neither a resistor nor a capacitor
proc sizing::benches::state {design} {
    set lines [list {let aout_dc = v(aout)} "let n2_state = v([net $design n2])" \
        "let n1_state = v([net $design n1])" {print aout_dc n2_state n1_state}]
    dict for {name type} [sizing::core::transistors $design] {
        set device "@n.[transistor $design $name].n$type"
        if {[sizing::core::feedback_device $design $name]} {
            lappend lines "let id_[string tolower $name] = abs(${device}\[ids\])"
            lappend lines "print id_[string tolower $name]"
        }
        if {[sizing::core::margin_rule $design $name] in {resistor capacitor}} continue
        set vector margin_[string tolower $name]
        lappend lines "let $vector = (${device}\[vds\] - ${device}\[vdss\]) * 1e3"
        lappend lines "print $vector"
    }
    return [join $lines \n]
}

# Lines of the noise bench that weigh the noise of the feedback's own
# devices alone through the CR-RC of 1 us and print it as enc_feedback in
# e. ngspice gives each device's output noise density as
# onoise_<letter>.<instance>.<device> when the noise analysis prints a
# summary of every point, the letter n for the kit's MOS and resistors and
# r for the series resistor of cap_cmim. A design without a feedback gets
# no lines.
proc sizing::benches::own_noise {design} {
    set vectors {}
    set devices [expr {[dict exists $design devices] ? [dict get $design devices] : {}}]
    foreach device $devices {
        if {![string match {feedback:*} [dict get $device role]]} continue
        foreach instance [instances $device] {
            switch -- [dict get $device kind] {
                mos {lappend vectors "onoise_n.$instance.n[dict get $device type]"}
                res {lappend vectors "onoise_n.$instance.nr1"}
                mim {lappend vectors "onoise_r.$instance.r1"}
                default {error "sizing: no noise vector for a device of kind [dict get $device kind]"}
            }
        }
    }
    if {[llength $vectors] == 0} {
        return [list "" ""]
    }
    set lines {{let own_density = 0 * weight}}
    foreach vector $vectors {
        lappend lines "let own_density = own_density + $vector^2 * weight"
    }
    lappend lines {let own_area = integ(own_density)} \
        {let enc_feedback = sqrt(own_area[length(own_area) - 1]) * exp(1) / (1.602176634e-19 * ac1.charge_gain)} \
        {print enc_feedback}
    return [list " 1" [join $lines \n]]
}

# .nodeset lines from the node voltages that an operating point printed, or
# from the last point of a sweep or transient, printed as v(node)[index]
proc sizing::benches::nodeset {output} {
    set values {}
    foreach line [split $output \n] {
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} continue
        regexp {^(v\([^)]*\))\[.*\]$} $name -> name
        if {[string match *#* $name] || [string match i(* $name]
                || [string match @* $name] || [string match margin_* $name]
                || [string match *_dc $name] || [string match id_* $name] || [string match start_* $name]
                || $name eq "supply_current"
                || $name in {coarse fine low high}} continue
        if {![string is double -strict $value]} continue
        if {![regexp {^v\((.*)\)$} $name -> node]} {
            set node $name
        }
        lappend values "v($node)=$value"
    }
    if {[llength $values] == 0} {
        error "sizing: the operating point printed no node voltage"
    }
    set lines {}
    foreach value $values {
        lappend lines "+ $value"
    }
    return ".nodeset\n[join $lines \n]"
}

# The lines of a bench that define a design's core. A design of the
# block's netlist includes the netlist, and the loop bench adds the copy
# of its subcircuit with the input FET's gate on a port of its own; a
# design of the study's own draws its subcircuit csa_core.
proc sizing::benches::core {kind design} {
    if {[dict exists $design netlist]} {
        set lines [sizing::netlist::includes $design]
        if {$kind eq "loop"} {
            append lines \n [sizing::netlist::probed [dict get $design netlist] [dict get $design sizes]]
        }
        return $lines
    }
    if {[dict exists $design subckt]} {
        return [dict get $design subckt]
    }
    return [sizing::core::subckt $design]
}

# The instance line of a design's core, with the input FET's gate on the
# loop bench's probe node
proc sizing::benches::instance {kind design} {
    set gate [expr {$kind eq "loop" ? "gate" : "ain"}]
    if {[dict exists $design netlist]} {
        if {$kind eq "loop"} {
            return "Xcore ain aout vdd vref 0 ibias gate csa_probed"
        }
        return "Xcore ain aout vdd vref 0 ibias csa"
    }
    return "Xcore ain aout vdd vref 0 ibias $gate csa_core"
}

# A deck of one bench for a design at a corner
proc sizing::benches::deck {kind design corner {settings {}}} {
    set return vref
    set source vref
    if {$kind eq "vref"} {
        set return [dict get $settings return]
        set source vref_source
    }
    set fixture [string map [list @DETECTOR_RETURN@ $return @VREF_SOURCE@ $source] [template fixture.inc]]

    # A core without its DC feedback holds its rest point by the analysis-only servo
    set feedback [dict exists $design feedback]
    if {!$feedback} {
        append fixture \n [template servo.inc]
    }
    if {$kind eq "op" && $feedback} {
        set kind rest
    }
    # The loop bench's copy of the block's netlist is flat, so its nets and devices take their flat names
    if {$kind eq "loop" && [dict exists $design netlist]} {
        set design [sizing::netlist::flat $design]
        if {[dict exists $settings nodeset]} {
            dict set settings nodeset [sizing::netlist::flat_nodeset $design [dict get $settings nodeset]]
        }
    }
    # The feedback runs at pA, so the solver's conductance to ground must be far below 1 pS
    set header [sizing::corners::header $corner]
    if {$feedback} {
        append header "\n.option gmin=1e-14"
    }
    set replacements [list \
        @HEADER@ $header \
        @CORE@ [core $kind $design] \
        @XCORE@ [instance $kind $design] \
        @TEMP@ [dict get $corner temp] \
        @REST@ [dict get $design rest] \
        @IBIAS@ $sizing::core::reference_current \
        @LEAK@ [expr {[dict exists $settings leak] ? [dict get $settings leak] : 0}] \
        @NODESET@ [expr {[dict exists $settings nodeset] ? [dict get $settings nodeset] : ""}] \
        @STATE@ [state $design]]
    lassign [own_noise $design] summary own
    lappend replacements @SUMMARY@ $summary @OWN@ $own
    if {![dict exists $settings aout]} {
        dict set settings aout [dict get $design rest]
    }
    # The release bench holds each node of its pins at its value
    if {$kind eq "release"} {
        set pins {}
        dict for {node value} [dict get $settings pins] {
            lappend pins "Bpin_[string map {. _} $node] $node 0 I = v(pin) * (v($node) - $value)"
        }
        lappend replacements @PINS@ [join $pins \n]
    }
    # The sweep, start-up, release and ramp benches print the last point of every node of a node set
    if {$kind in {sweep startup release ramp}} {
        set last {}
        set names [expr {[dict exists $settings names] ? [dict get $settings names] : ""}]
        set inner {}
        if {[dict exists $design nets]} {
            set inner [lmap path [dict values [dict get $design nets]] {string cat xcore. $path}]
        }
        foreach line [split $names \n] {
            # Skip the models' internal nodes, such as a resistor's thermal node
            if {[regexp {^\+ v\(([^()]+)\)=} $line -> node]
                    && ([regexp {^([^.]+|xcore\.[^.]+)$} $node] || $node in $inner)} {
                lappend last "print v($node)\[length(v($node))-1\]"
            }
        }
        lappend replacements @LAST@ [join $last \n]
    }
    if {$kind eq "sweep"} {
        lappend replacements @STEP@ [expr {[dict get $settings leak] / 40.0}]
    }
    # The window bench holds the rest reference and sweeps it both ways
    if {$kind eq "window"} {
        set leak [expr {[dict exists $settings leak] ? [dict get $settings leak] : 0}]
        set window [sizing::window::settings $design $corner $leak [dict get $settings nodeset]]
        dict for {key value} $window {
            lappend replacements @[string toupper $key]@ $value
        }
    }
    foreach key {cd cl ain aout span} {
        if {[dict exists $settings $key]} {
            lappend replacements @[string toupper $key]@ [dict get $settings $key]
        }
    }
    # Hold the nodes that the design names at the operating point's values
    set holds {}
    if {$kind eq "cf" && [dict exists $design holds]} {
        foreach node [dict get $design holds] {
            set path [net $design $node]
            if {![regexp "v\\([string map {. \\.} $path]\\)=(\\S+)" [dict get $settings nodeset] -> value]} {
                error "sizing: the operating point printed no $path to hold"
            }
            lappend holds "Vhold_$node $path 0 $value"
        }
    }
    lappend replacements @HOLDS@ [join $holds \n]

    # The fixture goes in first, so that its own placeholders are filled too
    set text [string map [list @FIXTURE@ $fixture] [template $kind.sp]]
    set text [string map $replacements $text]
    if {[regexp {@[A-Z]+@} $text placeholder]} {
        error "sizing: the $kind bench has no value for $placeholder"
    }
    return $text
}

# Figures printed as "name = number", each once or more, the last one kept
proc sizing::benches::figures {output names} {
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value] && $name in $names} {
            dict set result $name $value
        }
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            error "sizing: ngspice printed no $name"
        }
        set value [dict get $result $name]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "sizing: ngspice printed $name = $value"
        }
    }
    return $result
}
