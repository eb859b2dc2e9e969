# Devices by their terminals' nets and size

namespace eval lookup {
    variable mos {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
    # Width and length agree with the schematic within this share
    variable tolerance 0.01
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}
source [file join [file dirname [file normalize [info script]]] spice.tcl]

# A SPICE number with its scale suffix as a double
proc lookup::number {word} {
    variable scales
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(t|g|meg|k|mil|m|u|n|p|f)?$} \
            $word -> mantissa suffix]} {
        error "lookup: $word is not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

# The net of a node: its name in lower case before any wire piece's __
proc lookup::net {node} {
    set lower [string tolower $node]
    set cut [string first __ $lower]
    if {$cut > 0} {
        set lower [string range $lower 0 [expr {$cut - 1}]]
    }
    return $lower
}

# The .param values of a text as lower-case name to its word, with the
# files that it includes where a folder is given to find them
proc lookup::parameters {text {folder {}}} {
    set params {}
    foreach line [spice::logical $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".include" && $folder ne ""} {
            set path [file join $folder [string trim [lindex $words 1] {"'}]]
            if {![file readable $path]} {
                error "lookup: the netlist includes $path, which cannot be read"
            }
            set handle [open $path]
            set included [read $handle]
            close $handle
            set params [dict merge $params [parameters $included [file dirname $path]]]
            continue
        }
        if {$first ne ".param"} continue
        # Join "name = value" into one word
        regsub -all {\s*=\s*} [join [lrange $words 1 end]] = joined
        foreach word [regexp -all -inline {\S+} $joined] {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $word -> name value]} {
                error "lookup: a .param line holds $word, not name=value"
            }
            dict set params [string tolower $name] $value
        }
    }
    return $params
}

# The value of a parameter word, a number or a {name} of params
proc lookup::value {word params where} {
    set seen {}
    while {[regexp {^\{\s*([A-Za-z_][A-Za-z0-9_]*)\s*\}$} $word -> name]} {
        set name [string tolower $name]
        if {![dict exists $params $name] || $name in $seen} {
            error "lookup: $where takes $word, which no .param gives"
        }
        lappend seen $name
        set word [dict get $params $name]
    }
    if {[catch {number $word} value]} {
        error "lookup: $where takes $word, which is not a number"
    }
    return $value
}

# The subcircuit top of a text flattened, its MOS lines each with the
# nets of d g s b, w and l in m and its count of fingers, ng times m.
# A resistor or capacitor between pieces of one net is a wire and is
# dropped. Returns a dict of mos, others (the other kit devices) and
# elements (the plain elements that join two nets).
proc lookup::devices {text {params {}} {top csa}} {
    variable mos
    if {[catch {spice::flatten $text $top} flat]} {
        error "lookup: [regsub {^spice: } $flat {}]"
    }
    set params [dict merge [parameters $text] $params]
    set result [dict create mos {} others {} elements {}]
    foreach device $flat {
        set name [dict get $device name]
        set nets [lmap node [dict get $device nodes] {net $node}]
        set line [join [concat [list $name] [dict get $device nodes] [dict get $device model] [dict get $device params]]]
        set model [string tolower [dict get $device model]]
        if {$model eq ""} {
            set letter [string tolower [string index $name 0]]
            if {$letter in {r c} && [lindex $nets 0] eq [lindex $nets 1]} continue
            dict lappend result elements [dict create name $name nets $nets line $line]
            continue
        }
        if {$model ni $mos} {
            dict lappend result others [dict create name $name model $model nets $nets line $line]
            continue
        }

        # Sizes of one MOS line
        if {[llength $nets] != 4} {
            error "lookup: $name has [llength $nets] nodes, not d g s b: $line"
        }
        set given {}
        foreach word [dict get $device params] {
            if {![regexp {^([A-Za-z_]+)=(.+)$} $word -> key value]} {
                error "lookup: $name gives $word, not key=value: $line"
            }
            dict set given [string tolower $key] $value
        }
        foreach key {w l} {
            if {![dict exists $given $key]} {
                error "lookup: $name gives no $key: $line"
            }
        }
        set sizes {}
        foreach {key default} {w {} l {} ng 1 m 1} {
            set word [expr {[dict exists $given $key] ? [dict get $given $key] : $default}]
            dict set sizes $key [value $word $params "$name ($key)"]
        }
        foreach key {w l} {
            if {[dict get $sizes $key] <= 0} {
                error "lookup: $name has $key [dict get $sizes $key]: $line"
            }
        }
        foreach key {ng m} {
            set count [dict get $sizes $key]
            if {$count < 1 || $count != round($count)} {
                error "lookup: $name has $key [dict get $given $key], not a whole count: $line"
            }
        }
        set m [expr {round([dict get $sizes m])}]
        dict lappend result mos [dict create name $name path [dict get $device path] model $model nets $nets \
            w [expr {[dict get $sizes w] * $m}] l [dict get $sizes l] \
            fingers [expr {round([dict get $sizes ng]) * $m}] line $line]
    }
    return $result
}

# The MOS of a schematic file as the devices that the lookup finds, each
# named by its own instance (XM1) and its parameters taken from the files
# that the schematic includes
proc lookup::schematic {path} {
    if {![file readable $path]} {
        error "lookup: no schematic $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [schematic_text $text [parameters $text [file dirname $path]]]
}

# The MOS of a schematic's text with the given parameters
proc lookup::schematic_text {text params} {
    set specs {}
    set names {}
    foreach device [dict get [devices $text $params] mos] {
        set name [lindex [dict get $device path] end]
        if {[string tolower $name] in $names} {
            error "lookup: the schematic has two transistors named $name"
        }
        lappend names [string tolower $name]
        lappend specs [dict create name $name model [dict get $device model] nets [dict get $device nets] \
            w [dict get $device w] l [dict get $device l] fingers [dict get $device fingers]]
    }
    if {[llength $specs] == 0} {
        error "lookup: the schematic's subcircuit csa holds no transistor"
    }
    foreach first $specs {
        foreach second $specs {
            if {[dict get $first name] ne [dict get $second name] && [matches $first $second]} {
                error "lookup: the schematic's [dict get $first name] and [dict get $second name] have the same nets and length, so their fingers cannot be told apart"
            }
        }
    }
    return $specs
}

# The schematic device of a name
proc lookup::named {specs name} {
    foreach spec $specs {
        if {[string equal -nocase [dict get $spec name] $name]} {
            return $spec
        }
    }
    error "lookup: the schematic has no transistor $name"
}

# Whether a device has a schematic device's model, gate and bulk, its
# drain and source either way round, and its length within the tolerance
proc lookup::matches {device spec} {
    variable tolerance
    lassign [dict get $device nets] d g s b
    lassign [dict get $spec nets] sd sg ss sb
    if {[dict get $device model] ne [dict get $spec model] || $g ne $sg || $b ne $sb} {
        return 0
    }
    if {[lsort [list $d $s]] ne [lsort [list $sd $ss]]} {
        return 0
    }
    return [expr {abs([dict get $device l] / [dict get $spec l] - 1.0) <= $tolerance}]
}

# A schematic device in words
proc lookup::describe {spec} {
    lassign [dict get $spec nets] d g s b
    return [format "%s (%s, d %s g %s s %s b %s, l %.4g um)" [dict get $spec name] [dict get $spec model] \
        $d $g $s $b [expr {[dict get $spec l] * 1e6}]]
}

# The fingers of one schematic device among the MOS of a netlist, which
# must sum to its width within the tolerance and count its fingers exactly.
# Returns a dict of fingers (the MOS lines), width and count.
proc lookup::find {devices spec} {
    variable tolerance
    set fingers {}
    set width 0.0
    set count 0
    foreach device $devices {
        if {![matches $device $spec]} continue
        lappend fingers $device
        set width [expr {$width + [dict get $device w]}]
        incr count [dict get $device fingers]
    }
    set expected [format "%d fingers of %.6g um" [dict get $spec fingers] [expr {[dict get $spec w] * 1e6}]]
    if {$count == 0} {
        error "lookup: no transistor of the netlist is [describe $spec], where the schematic gives $expected"
    }
    if {$count != [dict get $spec fingers] || abs($width / [dict get $spec w] - 1.0) > $tolerance} {
        error [format "lookup: the netlist has %d fingers of %.6g um of %s, where the schematic gives %s" \
            $count [expr {$width * 1e6}] [describe $spec] $expected]
    }
    return [dict create fingers $fingers width $width count $count]
}

# The MOS of a netlist sorted by the schematic devices that they match.
# Returns a dict of owners (schematic name to its MOS lines), dummies and
# unmatched, the lines that match no schematic device, a dummy being one
# whose gate is on its bulk or on a supply. A line that matches two
# schematic devices stops.
proc lookup::classify {devices specs {supplies {}}} {
    set supplies [lmap supply $supplies {string tolower $supply}]
    set owners {}
    set dummies {}
    set unmatched {}
    foreach device $devices {
        set names {}
        foreach spec $specs {
            if {[matches $device $spec]} {
                lappend names [dict get $spec name]
            }
        }
        if {[llength $names] > 1} {
            error "lookup: [dict get $device name] matches [join $names { and }]: [dict get $device line]"
        }
        if {[llength $names] == 1} {
            dict lappend owners [lindex $names 0] [dict get $device line]
            continue
        }
        lassign [dict get $device nets] d g s b
        if {$g eq $b || $g in $supplies} {
            lappend dummies [dict get $device line]
        } else {
            lappend unmatched [dict get $device line]
        }
    }
    return [dict create owners $owners dummies $dummies unmatched $unmatched]
}

# Every schematic device among the MOS of a netlist: what classify
# returns, with found, each schematic name to what find returns. Every
# device that is not found stops, with all their messages.
proc lookup::all {devices specs {supplies {}}} {
    set messages {}
    set found {}
    foreach spec $specs {
        if {[catch {find $devices $spec} result]} {
            lappend messages $result
        } else {
            dict set found [dict get $spec name] $result
        }
    }
    if {[catch {classify $devices $specs $supplies} sorted]} {
        lappend messages $sorted
    }
    if {[llength $messages] > 0} {
        error [join $messages \n]
    }
    return [dict merge $sorted [dict create found $found]]
}
