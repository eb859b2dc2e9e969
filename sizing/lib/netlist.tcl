# The chosen design from the block's hand-written netlist

namespace eval sizing::netlist {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable path [file join $root blocks csa csa.spice]
    variable ports {AIN AOUT VDD VREF VSS IBIAS}
    # Each part of the top subcircuit csa: its instance, its subcircuit
    # and ports, and the nets of csa that the instance joins to them
    variable parts {
        Xcore {subckt csa_core ports {AIN AOUT VDD VREF VSS VLF VHF VCP N2 G3}
            nodes {AIN AOUT VDD VREF VSS vlf vhf vcp n2 g3}}
        Xbias {subckt csa_bias ports {IBIAS VDD VSS VL VLF VH VHF VCP}
            nodes {IBIAS VDD VSS vl vlf vh vhf vcp}}
        Xservo {subckt csa_servo ports {AIN AOUT VDD VREF VSS VL VLF FB_G FB_H FB_VGF FB_VREST}
            nodes {AIN AOUT VDD VREF VSS vl vlf fb_g fb_h fb_vgf fb_vrest}}
    }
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
# dictionaries, each with the role of the comment line above it and its
# part, the instance of the top subcircuit csa that holds it. Each node is
# named as in csa: a port of a part by the net that its instance joins to
# it, an inner net by its own name. A capacitor's units are one device of
# kind mim. Sizes is the file whose values the devices take, the included
# one by default. A line that is not a kit device, a size that is not a
# parameter of the sizes file, and every other departure from the block's
# form stop.
proc sizing::netlist::parse {{path {}} {sizes {}}} {
    variable ports
    variable parts
    variable keys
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
    set owners {}
    dict for {instance part} $parts {
        dict set owners [dict get $part subckt] $instance
    }

    # Read the subcircuits line by line
    set included {}
    set inside ""
    set defined {}
    set joined {}
    set role ""
    set devices {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        set where "$path line $number"
        if {$line eq ""} continue
        if {[regexp {^\*\s*(.*)$} $line -> comment]} {
            if {$inside ne "" && $comment ne ""} {
                set role $comment
            }
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {$inside eq ""} {
            if {$first eq ".include" && [llength $words] == 2} {
                if {$included ne ""} {
                    error "sizing: $where includes a second file"
                }
                set included [file join [file dirname $path] [lindex $words 1]]
                continue
            }
            if {$first eq ".subckt"} {
                set name [lindex $words 1]
                if {$name eq "csa"} {
                    set expected $ports
                } elseif {[dict exists $owners $name]} {
                    set expected [dict get $parts [dict get $owners $name] ports]
                } else {
                    error "sizing: $where has the subcircuit $name, which is neither csa nor one of its parts [join [dict keys $owners] {, }]"
                }
                if {[lrange $words 2 end] ne $expected} {
                    error "sizing: $where has the subcircuit [lrange $words 1 end], not $name $expected"
                }
                if {$name in $defined} {
                    error "sizing: $where has the subcircuit $name a second time"
                }
                lappend defined $name
                set inside $name
                set role ""
                continue
            }
            if {[string match {[Xx]*} $first]} {
                error "sizing: $where is a device outside any part: $line"
            }
            error "sizing: $where is neither the include of the sizes nor a subcircuit: $line"
        }
        if {$words eq [list .ends $inside]} {
            set inside ""
            continue
        }
        if {$inside eq "csa"} {
            lappend joined [instance $words $where]
            continue
        }
        set device [device $words $role $where]
        dict set device part [string tolower [dict get $owners $inside]]
        lappend devices $device
    }
    if {$inside ne ""} {
        error "sizing: $path has no whole subcircuit $inside"
    }
    if {"csa" ni $defined} {
        error "sizing: $path has no whole subcircuit csa"
    }
    dict for {instance part} $parts {
        if {[dict get $part subckt] ni $defined} {
            error "sizing: $path has no subcircuit [dict get $part subckt], the part $instance of csa"
        }
        if {$instance ni $joined} {
            error "sizing: the subcircuit csa of $path has no instance $instance of [dict get $part subckt]"
        }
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
    set devices [units $devices $path $values $sizes]
    lassign [nets $devices $path] devices nets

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
        set d [lmap key {name type d g s b plus minus w l ng role part} {
            expr {[dict exists $device $key] ? [dict get $device $key] : ""}
        }]
        lassign $d name type drain gate source bulk plus minus w l ng device_role part
        switch -- $kind {
            mos {
                if {![string is integer -strict $ng] || $ng < 1} {
                    error "sizing: $name of $path has $ng fingers"
                }
                set typed [sizing::core::drawn $name $type $drain $gate $source $bulk $w $l $ng $device_role]
            }
            res {
                set typed [sizing::core::res $name $plus $minus $type $w $l $device_role $bulk]
            }
            mim {
                set units [dict get $device units]
                set c [expr {$units * ($sizing::core::mim_area * $w * $l + $sizing::core::mim_edge * 2 * ($w + $l))}]
                set typed [sizing::core::mim $name $plus $minus $c $device_role $units]
                dict set typed w $w
                dict set typed l $l
            }
        }
        dict set typed part $part
        lappend result $typed
    }
    return [dict create name $design_name path [file normalize $path] sizes [file normalize $sizes] \
        included [file normalize $included] devices $result nets $nets]
}

# One instance line of the top subcircuit csa, which must be a part
# joined to its nets; returns the instance's name
proc sizing::netlist::instance {words where} {
    variable parts
    set name [lindex $words 0]
    if {![dict exists $parts $name]} {
        if {[lindex $words end] in [dict keys $sizing::netlist::models] || [string match *=* [lindex $words end]]} {
            error "sizing: $where is a device outside any part: [join $words]"
        }
        error "sizing: $where is no part of csa: [join $words]"
    }
    set part [dict get $parts $name]
    set expected [concat $name [dict get $part nodes] [dict get $part subckt]]
    if {$words ne $expected} {
        error "sizing: $where joins $name as [join [lrange $words 1 end]], not [join [lrange $expected 1 end]]"
    }
    return $name
}

# The units of each capacitor as one device with their count: the
# instances X<NAME>1 to X<NAME>n in order, n being <name>_units of the
# sizes, on the same nodes and parameters
proc sizing::netlist::units {devices path values sizes} {
    set result {}
    set seen {}
    foreach device $devices {
        if {[dict get $device kind] ne "mim"} {
            lappend result $device
            continue
        }
        set instance X[dict get $device name]
        if {![regexp {^([a-z][a-z0-9]*)_w$} [dict get $device w] -> base]
                || [dict get $device l] ne "${base}_l"} {
            error "sizing: $instance of $path takes [dict get $device w] and [dict get $device l], not the width and length of one capacitor"
        }
        set name [string toupper $base]
        set previous [lindex $result end]
        set open [expr {[llength $result] > 0 && [dict get $previous kind] eq "mim"
            && [dict get $previous name] eq $name}]
        if {$open} {
            set due [expr {[dict get $previous units] + 1}]
        } elseif {$name in $seen} {
            error "sizing: $path has $instance apart from the other units of $name"
        } else {
            set due 1
        }
        if {$instance ne "X$name$due"} {
            error "sizing: $path has $instance where the unit X$name$due of $name is due"
        }
        if {$open} {
            foreach key {plus minus part role} {
                if {[dict get $device $key] ne [dict get $previous $key]} {
                    error "sizing: $instance of $path has the $key [dict get $device $key], not [dict get $previous $key] as X${name}1"
                }
            }
            dict set previous units $due
            lset result end $previous
            continue
        }
        lappend seen $name
        dict set device name $name
        dict set device units 1
        lappend result $device
    }

    # Every capacitor has the units of the sizes
    foreach device $result {
        if {[dict get $device kind] ne "mim"} continue
        set name [dict get $device name]
        set key [string tolower $name]_units
        if {![dict exists $values $key] || ![string is integer -strict [dict get $values $key]]} {
            error "sizing: $sizes has no whole number $key for $name of $path"
        }
        if {[dict get $values $key] != [dict get $device units]} {
            error "sizing: $path has [dict get $device units] units of $name, where $sizes gives $key=[dict get $values $key]"
        }
    }
    return $result
}

# The devices with each node named as in csa, and each inner net of a
# part as its path below csa. An inner net that two parts share or that
# is also a net of csa stops, since the study names nets as csa does.
proc sizing::netlist::nets {devices path} {
    variable parts
    set joins {}
    set outer {}
    dict for {instance part} $parts {
        set part_name [string tolower $instance]
        foreach port [dict get $part ports] node [dict get $part nodes] {
            dict set joins $part_name [string tolower $port] $node
            dict set outer [string tolower $node] $node
        }
    }
    set nets {}
    set owners {}
    set result {}
    foreach device $devices {
        set part [dict get $device part]
        foreach key {d g s b plus minus} {
            if {![dict exists $device $key]} continue
            set node [dict get $device $key]
            set lower [string tolower $node]
            if {[dict exists $joins $part $lower]} {
                dict set device $key [dict get $joins $part $lower]
                continue
            }
            if {[dict exists $outer $lower]} {
                error "sizing: [dict get $device name] of $path has the net $node inside $part, a net of csa too"
            }
            if {[dict exists $owners $lower] && [dict get $owners $lower] ne $part} {
                error "sizing: $path has the net $node inside both [dict get $owners $lower] and $part"
            }
            dict set owners $lower $part
            dict set nets $node $part.$lower
        }
        lappend result $device
    }
    return [list $result $nets]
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
        included [dict get $netlist included] devices [dict get $netlist devices] nets [dict get $netlist nets]]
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
# flattened as csa_probed with a port G1 after the others and the gate of
# every MOS on AIN moved to G1, so that a probe can sit between AIN and the
# input FET's gate. Nothing else changes but the names that flattening
# gives the parts' devices and inner nets. The rewiring is the signoff loop
# bench's, benches/csa/loop.tcl (sourced at the top), and the moved gates
# must be the fingers of the netlist's own XM1 at the values of sizes (the
# included file's by default); the copy holds the subcircuit alone, since
# the bench's deck includes the netlist too.
proc sizing::netlist::probed {path {sizes {}}} {
    if {![file readable $path]} {
        error "sizing: no netlist $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set failed [catch {
        set params [lookup::parameters $text [file dirname $path]]
        if {$sizes ne ""} {
            set handle [open $sizes]
            set params [dict merge $params [lookup::parameters [read $handle]]]
            close $handle
        }
        set input [lookup::named [lookup::schematic_text $text $params] XM1]
        loop::probed $text $input $params
    } result]
    if {$failed} {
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

# A netlist design as the loop bench's flat copy names it: an inner net of
# a part and a device of a part take the part's instance as a prefix, as
# spice::flatten writes them
proc sizing::netlist::flat {design} {
    dict set design nets [dict map {net path} [dict get $design nets] {string map {. _} $path}]
    dict set design devices [lmap device [dict get $design devices] {dict set device flat 1}]
    return $design
}

# A node set of a netlist design's operating point with each node below a
# part named as in the loop bench's flat copy: an inner net xcore.xbias.vh1
# as xcore.xbias_vh1, a node inside a device xcore.xbias.xrfl1.dt as
# xcore.xxbias_xrfl1.dt
proc sizing::netlist::flat_nodeset {design nodeset} {
    set parts [lsort -unique [lmap device [dict get $design devices] {dict get $device part}]]
    set lines {}
    foreach line [split $nodeset \n] {
        if {[regexp {^\+ v\(xcore\.([^.()]+)\.([^.()]+)\)=(.*)$} $line -> part net value] && $part in $parts} {
            set line "+ v(xcore.${part}_$net)=$value"
        } elseif {[regexp {^\+ v\(xcore\.([^.()]+)\.([^.()]+)\.([^()]+)\)=(.*)$} $line -> part device node value]
                && $part in $parts} {
            set line "+ v(xcore.x${part}_$device.$node)=$value"
        }
        lappend lines $line
    }
    return [join $lines \n]
}
