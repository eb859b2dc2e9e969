# Loop bench: phase margin by Tian's probe at the input devices' gates

namespace eval loop {
    # Points per decade of each form
    variable points {short 20 long 50}
    variable models {sg13_lv_nmos sg13_lv_pmos}
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}
source [file join [file dirname [file normalize [info script]]] lookup.tcl]

# A copy of the netlist's subcircuit csa, flattened, as csa_probed in
# its place, with a port G1 after the others and every input on a piece
# of AIN moved to it: the gate of each kit MOS, and the controlling input
# of each E or G source. The moved gates must be exactly the fingers of
# input, a schematic device of the lookup, or none where input is "none"
# (an ideal core). Params are values that the text's own .param lines do
# not give. Returns the text and the count of inputs moved.
proc loop::probed {text input {params {}}} {
    variable models
    if {[catch {spice::flatten $text csa} devices]} {
        error "loop: [regsub {^spice: } $devices {}]"
    }
    set ports [dict get [spice::subcircuits $text] csa ports]

    # Move every input of AIN
    set body {}
    set moved 0
    foreach device $devices {
        set nodes [dict get $device nodes]
        set letter [string tolower [string index [dict get $device name] 0]]
        if {$letter eq "x" && [string tolower [dict get $device model]] in $models
                && [lookup::net [lindex $nodes 1]] eq "ain"} {
            lset nodes 1 G1
            incr moved
        } elseif {$letter in {e g} && "ain" in [lmap node [lrange $nodes 2 3] {lookup::net $node}]} {
            foreach index {2 3} {
                if {[lookup::net [lindex $nodes $index]] eq "ain"} {
                    lset nodes $index G1
                }
            }
            incr moved
        }
        lappend body [join [concat [list [dict get $device name]] $nodes [dict get $device model] [dict get $device params]]]
    }
    if {$moved == 0} {
        error "loop: no input device of the subcircuit csa has its gate on AIN"
    }
    gates $text $input $params

    # Put the copy where the subcircuit csa stands
    set result {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string tolower [lindex $words 1]] eq "csa"} {
            set inside 1
            lappend result [join [concat .subckt csa_probed $ports G1]] {*}$body ".ends csa_probed"
            continue
        }
        if {$inside} {
            if {$first eq ".ends"} {
                set inside 0
            }
            continue
        }
        lappend result $line
    }
    return [list [join $result \n] $moved]
}

# Check that the MOS with their gates on AIN are exactly the fingers of
# the input device, or that there is none where input is "none"
proc loop::gates {text input params} {
    if {[catch {lookup::devices $text $params} found]} {
        error "loop: [regsub {^lookup: } $found {}]"
    }
    set gates [lmap device [dict get $found mos] {
        expr {[lindex [dict get $device nets] 1] eq "ain" ? $device : [continue]}
    }]
    if {$input eq "none"} {
        if {[llength $gates] > 0} {
            error "loop: [llength $gates] transistors have their gate on AIN, where the core has none: [dict get [lindex $gates 0] line]"
        }
        return
    }
    if {[catch {lookup::find $gates $input} result]} {
        error "loop: [regsub {^lookup: } $result {}]"
    }
    foreach device $gates {
        if {$device ni [dict get $result fingers]} {
            error "loop: [dict get $device name] has its gate on AIN and is no finger of [lookup::describe $input]: [dict get $device line]"
        }
    }
}

# The least phase margin in degrees over every frequency where the loop
# gain's magnitude crosses 1, from rows of frequency, magnitude and phase
# in degrees
proc loop::least_margin {rows} {
    set least ""
    set previous ""
    foreach row $rows {
        if {[llength $row] != 3} {
            error "loop: a row of the loop gain is not frequency, magnitude and phase: $row"
        }
        foreach value $row {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "loop: a row of the loop gain holds $value"
            }
        }
        if {$previous ne ""} {
            lassign $previous f0 m0 p0
            lassign $row f1 m1 p1
            if {($m0 - 1.0) * ($m1 - 1.0) < 0 || ($m1 == 1.0)} {
                # Interpolate the phase on the log of the magnitude
                set x [expr {$m1 == 1.0 ? 1.0 : (log($m0)) / (log($m0) - log($m1))}]
                set phase [expr {$p0 + $x * ($p1 - $p0)}]
                set margin [expr {180.0 + $phase}]
                while {$margin > 180.0} {
                    set margin [expr {$margin - 360.0}]
                }
                while {$margin <= -180.0} {
                    set margin [expr {$margin + 360.0}]
                }
                if {$least eq "" || $margin < $least} {
                    set least $margin
                }
            }
        }
        set previous $row
    }
    if {$least eq ""} {
        error "loop: the loop gain's magnitude never crosses 1"
    }
    return $least
}

# The deck of the loop bench
proc loop::deck {header netlist points} {
    return [join [list \
        "* Loop bench: loop gain by Tian's probe at the input devices' gates" \
        ".include $header" \
        ".include $netlist" \
        "* The DC feedback runs at pA, so the solver's conductance to ground must be far below 1 pS" \
        ".option gmin=1e-14" \
        "Vdd vdd 0 dc {vdd}" \
        "Vref vref 0 dc {vdd}" \
        "Ibias vdd ibias dc 6.4u" \
        "Xdut ain aout vdd vref 0 ibias gate csa_probed" \
        "Vprobe gate ain dc 0 ac 0" \
        "Iprobe 0 ain dc 0 ac 0" \
        "Cd ain vref {cd}" \
        "Cl aout 0 {cl}" \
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
        "end" \
        "alter vprobe acmag=1" \
        "ac dec $points 100 10g" \
        "let tv = -v(ain) / v(gate)" \
        "alter vprobe acmag=0" \
        "alter iprobe acmag=1" \
        "ac dec $points 100 10g" \
        "* An ideal input draws no probe current, so 1e-30 A keeps the divide finite" \
        "let ti = (1 + i(vprobe)) / (-i(vprobe) + 1e-30)" \
        "let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)" \
        "let tm = mag(t)" \
        "let tp = 180 / pi * cph(t)" \
        "wrdata loop.txt tm tp" \
        ".endc" \
        ".end"] \n]
}

# Rows of frequency, magnitude and phase from wrdata's columns
proc loop::rows {path} {
    if {![file readable $path]} {
        error "loop: ngspice wrote no loop gain $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set rows {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4} {
            error "loop: a line of $path is not two columns of frequency and value: $line"
        }
        lappend rows [list [lindex $words 0] [lindex $words 1] [lindex $words 3]]
    }
    return $rows
}

# Run the bench in SIGNOFF_DIR on SIGNOFF_NETLIST and print the margin.
# Input names the schematic's input FET, whose fingers the probe moves,
# or is "none" for an ideal core.
proc loop::main {form {input XM1}} {
    variable points
    variable root
    if {![dict exists $points $form]} {
        error "loop: no form $form"
    }
    foreach name {SIGNOFF_DIR SIGNOFF_NETLIST SIGNOFF_HEADER} {
        if {![info exists ::env($name)]} {
            error "loop: $name is not set"
        }
    }
    set handle [open $::env(SIGNOFF_NETLIST)]
    set text [read $handle]
    close $handle
    if {$input ne "none"} {
        set input [lookup::named [lookup::schematic [file join $root blocks csa csa.spice]] $input]
    }
    lassign [probed $text $input] copy moved
    puts "moved $moved inputs of AIN to the probe"
    set folder $::env(SIGNOFF_DIR)
    set handle [open [file join $folder probed.spice] w]
    puts $handle $copy
    close $handle
    set handle [open [file join $folder loop.sp] w]
    puts $handle [deck $::env(SIGNOFF_HEADER) [file join $folder probed.spice] [dict get $points $form]]
    close $handle
    set ::env(OMP_NUM_THREADS) 1
    cd $folder
    set failed [catch {exec ngspice -b loop.sp > loop.log 2>@1} message]

    # Report the log's error first, since a refused operating point also stops ngspice
    set handle [open loop.log]
    set log [read $handle]
    close $handle
    if {[regexp -line {^.*(Error|error:).*$} $log line]} {
        error "loop: ngspice reported: $line"
    }
    if {$failed} {
        error "loop: ngspice failed: $message"
    }
    puts "phase_margin = [format %.3f [least_margin [rows loop.txt]]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {loop::main {*}[expr {$argc > 0 ? $argv : "short"}]} message]} {
        puts stderr $message
        exit 1
    }
}
