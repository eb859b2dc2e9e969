# Corners of the locked limits

namespace eval sizing::corners {}

# Read the [[corner]] tables of a limits file
proc sizing::corners::read {path} {
    if {![file readable $path]} {
        error "sizing: no limits file $path"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle

    set corners {}
    set current {}
    foreach line [split $text \n] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {[regexp {^\[\[?([^\]]+)\]\]?$} $line -> table]} {
            if {[dict size $current] > 0} {
                lappend corners [checked $current $path]
            }
            set current {}
            if {$table eq "corner"} {
                set current {table corner}
            }
            continue
        }
        if {[dict size $current] == 0 || $line eq ""} continue
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "sizing: unreadable line in a corner of $path: $line"
        }
        dict set current $key [string trim $value {"}]
    }
    if {[dict size $current] > 0} {
        lappend corners [checked $current $path]
    }
    if {[llength $corners] == 0} {
        error "sizing: no corner in $path"
    }
    return $corners
}

# Keep the fields that a sweep needs, and refuse a corner without them
proc sizing::corners::checked {corner path} {
    set result {}
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            error "sizing: a corner of $path has no $key"
        }
        dict set result $key [dict get $corner $key]
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $result $key]]} {
            error "sizing: corner [dict get $result name] of $path has $key = [dict get $result $key]"
        }
    }
    if {[dict get $result process] ni {tt ss ff sf fs}} {
        error "sizing: corner [dict get $result name] of $path has process [dict get $result process]"
    }
    return $result
}

# Model section of the kit's cornerMOSlv.lib for a process
proc sizing::corners::library {process} {
    return mos_$process
}

# Crossings of the specification's ranges: the supply limits at the two
# extreme corners, and the passives set against the transistors
proc sizing::corners::crossings {} {
    return {
        {name ss_cold_low process ss vdd 1.08 temp -20}
        {name ss_cold_high process ss vdd 1.32 temp -20}
        {name ff_hot_low process ff vdd 1.08 temp 85}
        {name ff_hot_high process ff vdd 1.32 temp 85}
        {name ff_hot_slow_passives process ff vdd 1.2 temp 85 res wcs cap wcs}
        {name ss_cold_fast_passives process ss vdd 1.2 temp -20 res bcs cap bcs}
    }
}

# Model sections and settings of a corner, as the first lines of a deck. A
# corner with a seed is one mismatch sample: the kit's section of its
# process with mismatch, and the seed of ngspice's random numbers.
proc sizing::corners::header {corner} {
    set models {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models}
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typ"}]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typ"}]
    foreach value [list $res $cap] {
        if {$value ni {typ bcs wcs}} {
            error "sizing: corner [dict get $corner name] has a passive corner $value"
        }
    }
    set section [library [dict get $corner process]]
    set seed {}
    if {[dict exists $corner seed]} {
        if {![string is integer -strict [dict get $corner seed]] || [dict get $corner seed] < 1} {
            error "sizing: corner [dict get $corner name] has a seed [dict get $corner seed], not a positive whole number"
        }
        append section _mismatch
        set seed "\n.option seed=[dict get $corner seed]"
    }
    return [join [list \
        ".lib $models/cornerMOSlv.lib $section" \
        ".lib $models/cornerRES.lib res_$res" \
        ".lib $models/cornerCAP.lib cap_$cap" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]$seed"] \n]
}
