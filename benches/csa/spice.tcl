# SPICE subcircuits and their flattening

namespace eval spice {
    # The kit's device subcircuits that Magic's extraction writes
    variable kit {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos cap_cmim cap_rfcmim
        rhigh rppd rsil ntap1 ptap1 dantenna dpantenna schottky npn13g2 npn13g2l npn13g2v pnpmpa}
    # Nodes of each plain element that flatten reads
    variable elements {r 2 c 2 l 2 v 2 i 2 e 4 g 4}
}

# Lines of a text with each continuation joined to its line, and comments and blank lines dropped
proc spice::logical {text} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        # Drop an inline comment, which begins a word with ; or $
        regsub {(^|\s)[;$].*$} $line {} line
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "spice: line $number continues no line: $line"
            }
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

# Every subcircuit of a text as lower-case name to {ports {...} lines {...}}, its body's lines joined
proc spice::subcircuits {text} {
    set result {}
    set name ""
    foreach line [logical $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$name ne ""} {
                error "spice: the subcircuit $name holds a subcircuit definition"
            }
            if {[llength $words] < 2} {
                error "spice: a .subckt line names no subcircuit"
            }
            set name [string tolower [lindex $words 1]]
            if {[dict exists $result $name]} {
                error "spice: the netlist has a second subcircuit $name"
            }
            set ports [lrange $words 2 end]
            if {[lsearch -glob $ports *=*] >= 0} {
                error "spice: the subcircuit $name takes parameters, which flatten does not substitute"
            }
            dict set result $name [dict create ports $ports lines {}]
            continue
        }
        if {$first eq ".ends"} {
            if {$name eq ""} {
                error "spice: an .ends closes no subcircuit"
            }
            set name ""
            continue
        }
        if {$name ne ""} {
            dict with result $name {
                lappend lines $line
            }
        }
    }
    if {$name ne ""} {
        error "spice: the subcircuit $name has no .ends"
    }
    return $result
}

# The subcircuit top of a text flattened, as a list of dicts with name,
# model, nodes and params in the text's order, and the instance path of
# each device below top as a list (xcore XM1)
proc spice::flatten {text top} {
    set subcircuits [subcircuits $text]
    set top [string tolower $top]
    if {![dict exists $subcircuits $top]} {
        error "spice: the netlist has no subcircuit $top"
    }
    set map {}
    foreach port [dict get $subcircuits $top ports] {
        dict set map [string tolower $port] $port
    }
    return [expand $subcircuits $top $map "" [list $top] {}]
}

# The devices of one subcircuit, its ports mapped to outer nets and its
# inner nets and devices named below the instance path prefix
proc spice::expand {subcircuits name map prefix path instances} {
    variable kit
    variable elements
    set devices {}
    foreach line [dict get $subcircuits $name lines] {
        set words [regexp -all -inline {\S+} $line]
        set instance [lindex $words 0]
        set letter [string tolower [string index $instance 0]]
        if {$letter eq "."} {
            error "spice: the subcircuit $name holds [lindex $words 0], which flatten does not read"
        }
        set flat [expr {$prefix eq "" ? $instance : "[string index $instance 0]${prefix}_$instance"}]

        # Plain elements keep their value and options as parameters
        if {$letter ne "x"} {
            if {![dict exists $elements $letter]} {
                error "spice: $instance of the subcircuit $name is an element that flatten does not read"
            }
            set count [dict get $elements $letter]
            if {[llength $words] < $count + 2} {
                error "spice: $instance of the subcircuit $name has fewer than $count nodes and a value"
            }
            set nodes [lmap node [lrange $words 1 $count] {net $node $map $prefix}]
            lappend devices [dict create name $flat model "" nodes $nodes params [lrange $words [expr {$count + 1}] end] \
                path [concat $instances [list $instance]]]
            continue
        }

        # Split an instance into nodes, model and parameters
        set params {}
        while {[llength $words] > 1 && [string first = [lindex $words end]] >= 0} {
            set params [linsert $params 0 [lindex $words end]]
            set words [lrange $words 0 end-1]
        }
        if {[llength $words] < 2} {
            error "spice: $instance of the subcircuit $name names no model"
        }
        set model [lindex $words end]
        set nodes [lmap node [lrange $words 1 end-1] {net $node $map $prefix}]
        set lower [string tolower $model]
        if {[dict exists $subcircuits $lower]} {
            if {$lower in $path} {
                error "spice: $instance of the subcircuit $name calls $model inside itself"
            }
            if {[llength $params] > 0} {
                error "spice: $instance of the subcircuit $name passes parameters, which flatten does not substitute"
            }
            set ports [dict get $subcircuits $lower ports]
            if {[llength $nodes] != [llength $ports]} {
                error "spice: $instance of the subcircuit $name gives $model [llength $nodes] nodes, not [llength $ports]"
            }
            set inner {}
            foreach port $ports node $nodes {
                dict set inner [string tolower $port] $node
            }
            set below [expr {$prefix eq "" ? "" : "${prefix}_"}][string tolower $instance]
            lappend devices {*}[expand $subcircuits $lower $inner $below [concat $path [list $lower]] \
                [concat $instances [list $instance]]]
        } elseif {$lower in $kit} {
            lappend devices [dict create name $flat model $model nodes $nodes params $params \
                path [concat $instances [list $instance]]]
        } else {
            error "spice: $instance of the subcircuit $name calls $model, which is neither a subcircuit of the netlist nor a device of the kit"
        }
    }
    return $devices
}

# The outer name of a node: the net that a port joins, ground, or the
# inner net below the instance path
proc spice::net {node map prefix} {
    set lower [string tolower $node]
    if {[dict exists $map $lower]} {
        return [dict get $map $lower]
    }
    if {$lower in {0 gnd} || $prefix eq ""} {
        return $node
    }
    return "${prefix}_$lower"
}
