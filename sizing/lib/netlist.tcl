# The chosen design from the block's hand-written netlist

namespace eval sizing::netlist {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable path [file join $root blocks csa csa.spice]
    variable ports {AIN AOUT VDD VREF VSS IBIAS}
    # Model to kind, and the parameters that each kind takes
    variable models {sg13_lv_nmos mos sg13_lv_pmos mos rhigh res rppd res cap_cmim mim}
    variable keys {mos {w l ng} res {w l} mim {w l}}
    # Nodes before the model of each kind
    variable terminals {mos 4 res 3 mim 2}
}

# The loop bench's rewiring of the subcircuit for Tian's probe
source [file join $sizing::netlist::root benches csa loop.tcl]

# The .param values of a sizes file as name to number, lengths in um (a
# suffix u), capacitances in F (a suffix f) and counts without a suffix
proc sizing::netlist::sizes {path} {
    if {![file readable $path]} {
        error "sizing: no sizes file $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set values {}
    foreach line $lines {
        if {![string match .param* $line]} continue
        foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
            if {![regexp {^([a-z0-9_]+)=([0-9.eE+-]+)([uf]?)$} $word -> name number unit]
                    || ![string is double -strict $number]} {
                error "sizing: $path has a .param $word that is not a number in um, fF or a count"
            }
            dict set values $name [expr {$unit eq "f" ? $number * 1e-15 : $number}]
        }
    }
    if {[dict size $values] == 0} {
        error "sizing: $path has no .param line"
    }
    return $values
}

# Read the netlist: its design name from the first line's parentheses,
# the sizes file that it includes, and its devices as the study's device
# dictionaries, each with the role of the comment line above it. Sizes
# is the file whose values the devices take, the included one by default.
# A line that is not a kit device, a size that is not a parameter of the
# sizes file, and every other departure from the block's form stop.
proc sizing::netlist::parse {{path {}} {sizes {}}} {
    variable ports
    variable models
    variable keys
    variable terminals
    if {$path eq ""} {
        set path $sizing::netlist::path
    }
    if {![file readable $path]} {
        error "sizing: no netlist $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    if {![regexp {^\*.*\(([a-z_]+)\)} [lindex $lines 0] -> design_name]} {
        error "sizing: $path does not name its design in parentheses on its first line"
    }
    set included {}
    set state before
    set role ""
    set devices {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        set where "$path line $number"
        if {$line eq ""} continue
        if {[regexp {^\*\s*(.*)$} $line -> comment]} {
            if {$state eq "inside" && $comment ne ""} {
                set role $comment
            }
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        switch -- $state {
            before {
                if {[lindex $words 0] eq ".include" && [llength $words] == 2} {
                    if {$included ne ""} {
                        error "sizing: $where includes a second file"
                    }
                    set included [file join [file dirname $path] [lindex $words 1]]
                    continue
                }
                if {[lindex $words 0] eq ".subckt"} {
                    if {[lrange $words 1 end] ne [concat csa $ports]} {
                        error "sizing: $where has the subcircuit [lrange $words 1 end], not csa $ports"
                    }
                    set state inside
                    continue
                }
                error "sizing: $where is neither the include of the sizes nor the subcircuit: $line"
            }
            inside {
                if {$words eq {.ends csa}} {
                    set state after
                    continue
                }
                lappend devices [device $words $role $where]
            }
            after {
                error "sizing: $where follows the end of the subcircuit: $line"
            }
        }
    }
    if {$state ne "after"} {
        error "sizing: $path has no whole subcircuit csa"
    }
    if {$included eq ""} {
        error "sizing: $path includes no sizes file"
    }
    if {[llength $devices] == 0} {
        error "sizing: $path holds no device"
    }
    if {$sizes eq ""} {
        set sizes $included
    }
    set values [sizing::netlist::sizes $sizes]

    # Each size from the sizes file, the capacitance from the MIM's area and edge
    set result {}
    foreach device $devices {
        set kind [dict get $device kind]
        foreach key [dict get $keys $kind] {
            set param [dict get $device $key]
            if {![dict exists $values $param]} {
                error "sizing: $sizes has no $param for [dict get $device name] of $path"
            }
            dict set device $key [dict get $values $param]
        }
        set d [lmap key {name type d g s b plus minus w l ng role} {
            expr {[dict exists $device $key] ? [dict get $device $key] : ""}
        }]
        lassign $d name type drain gate source bulk plus minus w l ng device_role
        switch -- $kind {
            mos {
                if {![string is integer -strict $ng] || $ng < 1} {
                    error "sizing: $name of $path has $ng fingers"
                }
                lappend result [sizing::core::drawn $name $type $drain $gate $source $bulk $w $l $ng $device_role]
            }
            res {
                lappend result [sizing::core::res $name $plus $minus $type $w $l $device_role $bulk]
            }
            mim {
                set c [expr {$sizing::core::mim_area * $w * $l + $sizing::core::mim_edge * 2 * ($w + $l)}]
                lappend result [sizing::core::mim $name $plus $minus $c $device_role]
            }
        }
    }
    return [dict create name $design_name path [file normalize $path] sizes [file normalize $sizes] \
        included [file normalize $included] devices $result]
}

# One device line of the subcircuit as name, kind, type, nodes and the
# names of the parameters that give its sizes
proc sizing::netlist::device {words role where} {
    variable models
    variable keys
    variable terminals
    set first [lindex $words 0]
    if {![regexp {^X([A-Z][A-Z0-9]*)$} $first -> name]} {
        error "sizing: $where is not an instance of a kit device: [join $words]"
    }
    if {$role eq ""} {
        error "sizing: $where has no comment line above it that names its role"
    }
    set model {}
    foreach word [lrange $words 1 end] {
        if {[dict exists $models $word]} {
            set model $word
            break
        }
    }
    if {$model eq ""} {
        error "sizing: $where uses no device of the kit that the block may use: [join $words]"
    }
    set kind [dict get $models $model]
    set count [dict get $terminals $kind]
    if {[lindex $words [expr {$count + 1}]] ne $model} {
        error "sizing: $where gives $name [expr {[lsearch $words $model] - 1}] nodes, not $count"
    }
    set nodes [lrange $words 1 $count]
    set device [dict create name $name kind $kind type $model role $role]
    foreach node $nodes key [dict get {mos {d g s b} res {plus minus b} mim {plus minus}} $kind] {
        dict set device $key $node
    }
    set given {}
    foreach word [lrange $words [expr {$count + 2}] end] {
        if {![regexp {^([a-z]+)=\{([a-z0-9_]+)\}$} $word -> key param]} {
            error "sizing: $where gives $name $word, not a parameter of the sizes file"
        }
        if {$key ni [dict get $keys $kind]} {
            error "sizing: $where gives $name the parameter $key, which a $model of the block does not take"
        }
        if {$key in $given} {
            error "sizing: $where gives $name $key twice"
        }
        lappend given $key
        dict set device $key $param
    }
    foreach key [dict get $keys $kind] {
        if {$key ni $given} {
            error "sizing: $where gives $name no $key"
        }
    }
    return $device
}

# The chosen design of a core and a feedback candidate from the netlist:
# the core's rest and currents, the candidate's held nodes, and the
# netlist's devices. The netlist must name the same design. Sizes is the
# file whose values the runs take in place of the included one, if any.
proc sizing::netlist::design {core candidate {path {}} {sizes {}}} {
    set netlist [parse $path $sizes]
    set name "[dict get $core name]_$candidate"
    if {[dict get $netlist name] ne $name} {
        error "sizing: [dict get $netlist path] is the design [dict get $netlist name], not $name"
    }
    return [dict create name $name rest [dict get $core rest] currents [dict get $core currents] \
        feedback $candidate holds [dict get $sizing::feedback::holds $candidate] \
        netlist [dict get $netlist path] sizes [dict get $netlist sizes] \
        included [dict get $netlist included] devices [dict get $netlist devices]]
}

# The lines of a deck that load a netlist design: the netlist, and after
# it the sizes file of the runs where that is not the one the netlist
# includes, since ngspice keeps the last value of a top-level .param
proc sizing::netlist::includes {design} {
    set lines [list ".include [dict get $design netlist]"]
    if {[dict get $design sizes] ne [dict get $design included]} {
        lappend lines ".include [dict get $design sizes]"
    }
    return [join $lines \n]
}

# A copy of the netlist's subcircuit, made at run time for the loop bench,
# as csa_probed with a port G1 after the others and the gate of every MOS
# on AIN moved to G1, so that a probe can sit between AIN and the input
# FET's gate. Nothing else of the subcircuit changes. The rewiring is the
# signoff loop bench's, benches/csa/loop.tcl (sourced at the top); the copy
# holds the subcircuit alone, since the bench's deck includes the netlist too.
proc sizing::netlist::probed {path} {
    if {![file readable $path]} {
        error "sizing: no netlist $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[catch {loop::probed $text} result]} {
        if {[string match "*no input device*" $result] || [string match "*no subcircuit csa*" $result]} {
            error "sizing: $path has no MOS gate on AIN to move to a probe"
        }
        error "sizing: $path: $result"
    }
    set lines [split [lindex $result 0] \n]
    set first [lsearch -regexp $lines {^\.subckt csa_probed }]
    set last [lsearch -exact $lines ".ends csa_probed"]
    return [join [lrange $lines $first $last] \n]
}
