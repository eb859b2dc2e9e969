# The feedback's transistor currents against their own leakage: a copy of
# each transistor alone, of its type and size, with its gate on its source
# and bulk and VDD across it, at the corners of the comparison

namespace eval sizing::leakage {
    variable corners {ss_cold ff_hot}
}

# The transistors of a design's DC feedback
proc sizing::leakage::transistors {design} {
    set result {}
    foreach device [dict get $design devices] {
        if {[dict get $device kind] eq "mos" && [sizing::core::feedback_device $design [dict get $device name]]} {
            lappend result $device
        }
    }
    return $result
}

# The lines of the leakage bench for a design's feedback transistors: each
# copy and the print of its drain terminal's current, which holds the
# channel's, the junction's and the gate-induced drain currents
proc sizing::leakage::lines {design} {
    set devices {}
    set prints {}
    foreach device [transistors $design] {
        set name [dict get $device name]
        set lower [string tolower $name]
        set size "w=[dict get $device w]u l=[dict get $device l]u ng=[dict get $device ng]"
        switch -- [dict get $device type] {
            sg13_lv_nmos {
                lappend devices "Xl$lower vdd 0 0 0 sg13_lv_nmos $size"
                lappend prints "let leak_$lower = abs(@n.xl$lower.nsg13_lv_nmos\[ide\])"
            }
            sg13_lv_pmos {
                lappend devices "Xl$lower 0 vdd vdd vdd sg13_lv_pmos $size"
                lappend prints "let leak_$lower = abs(@n.xl$lower.nsg13_lv_pmos\[ide\])"
            }
            default {
                error "sizing: $name is a [dict get $device type], not a kit MOS of the leakage bench"
            }
        }
        lappend prints "print leak_$lower"
    }
    if {[llength $devices] == 0} {
        error "sizing: [dict get $design name] has no feedback transistor for the leakage bench"
    }
    return [list [join $devices \n] [join $prints \n]]
}

# Read the leakage bench: name to leakage in A, one for each name given
proc sizing::leakage::read {names job output} {
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^\s*leak_(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "sizing: ngspice printed leak_$name = $value"
            }
            dict set result [string toupper $name] $value
        }
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            error "sizing: the leakage bench printed no leakage of $name"
        }
    }
    return $result
}

# Run the leakage bench at each corner of the comparison, from the corner
# dicts given. Returns corner to name to leakage in A.
proc sizing::leakage::run {design crossings folder workers spiceinit} {
    variable corners
    lassign [lines $design] devices prints
    set names [lmap device [transistors $design] {dict get $device name}]
    set jobs {}
    foreach name $corners {
        set corner [lsearch -inline -index 1 $crossings $name]
        if {$corner eq ""} {
            error "sizing: the leakage bench has no corner $name"
        }
        set deck [string map [list @HEADER@ [sizing::corners::header $corner] @DEVICES@ $devices @PRINTS@ $prints] \
            [sizing::benches::template leakage.sp]]
        lappend jobs [dict create name [dict get $design name]_${name}_leakage quiet 1 corner $name \
            deck $deck folder [file join $folder [dict get $design name]_${name}_leakage] \
            finish [list sizing::leakage::read $names]]
    }
    lassign [sizing::runner::run_all $jobs $workers $spiceinit] failures outputs
    if {[llength $failures] > 0} {
        error "sizing: the leakage bench failed: [lindex $failures 0]"
    }
    set result {}
    foreach name $corners {
        dict set result $name [dict get $outputs [dict get $design name]_${name}_leakage]
    }
    return $result
}

# The currents of the leakage table of a written sizing report, and the
# commit that it names: commit, and figures, name to corner to current in A
proc sizing::leakage::previous {path} {
    variable corners
    if {![file readable $path]} {
        error "sizing: no sizing report $path to take the last run's currents from"
    }
    set handle [open $path]
    set lines [split [::read $handle] \n]
    close $handle
    if {![regexp {at commit ([0-9a-f]{7,40})\M} [join [lrange $lines 0 5] \n] -> commit]} {
        error "sizing: $path names no commit in its header"
    }
    set start [lsearch -exact $lines "### The feedback's currents against their leakage"]
    if {$start < 0} {
        error "sizing: $path has no section of the feedback's currents against their leakage"
    }
    set header {}
    set figures {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[string match "#*" $line]} break
        if {![string match "|*" $line]} {
            if {$header ne ""} break
            continue
        }
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {$header eq ""} {
            set header $cells
            continue
        }
        if {[regexp {^-+$} [lindex $cells 0]]} continue
        if {[llength $cells] != [llength $header]} {
            error "sizing: $path has a row of the leakage table with [llength $cells] cells, not [llength $header]: $line"
        }
        set name [lindex $cells 0]
        foreach corner $corners {
            set column [lsearch -exact $header "Current at $corner (pA)"]
            if {$column < 0} {
                error "sizing: the leakage table of $path has no column of the current at $corner"
            }
            set value [lindex $cells $column]
            if {![string is double -strict $value]} {
                error "sizing: the leakage table of $path gives $name a current $value at $corner"
            }
            dict set figures $name $corner [expr {$value * 1e-12}]
        }
    }
    if {[dict size $figures] == 0} {
        error "sizing: the leakage table of $path has no rows"
    }
    return [dict create commit $commit figures $figures]
}

# The report's table: each feedback transistor's current at the corners of
# the comparison from the design's run without leakage, beside its leakage
# and, where a previous report is given, beside that run's currents
proc sizing::leakage::section {design full leakages {previous {}}} {
    variable corners
    set header {Transistor}
    foreach name $corners {
        lappend header "Current at $name (pA)" "Leakage at VGS 0, $name (pA)"
    }
    lappend header "Leakage over current at [lindex $corners end]"
    if {[dict size $previous] > 0} {
        set commit [dict get $previous commit]
        foreach name $corners {
            lappend header "Current at $name at $commit (pA)"
        }
    }
    set previous_text ""
    if {[dict size $previous] > 0} {
        set previous_text " The last columns give the currents of the committed report's table, written at [dict get $previous commit]."
    }
    set rows {}
    foreach device [transistors $design] {
        set name [dict get $device name]
        set row [list $name]
        foreach corner $corners {
            if {![dict exists $full 0 $corner currents $name]} {
                error "sizing: the design's run gives no current of $name at $corner"
            }
            set current [dict get $full 0 $corner currents $name]
            set leak [dict get $leakages $corner $name]
            lappend row [format %.3g [expr {$current * 1e12}]] [format %.3g [expr {$leak * 1e12}]]
        }
        # The ratio at the last corner of the comparison
        lappend row [expr {$current > 0 ? [format %.3g [expr {$leak / $current}]] : "no current"}]
        if {[dict size $previous] > 0} {
            foreach corner $corners {
                if {[dict exists $previous figures $name $corner]} {
                    lappend row [format %.3g [expr {[dict get $previous figures $name $corner] * 1e12}]]
                } else {
                    lappend row "not in that run"
                }
            }
        }
        lappend rows $row
    }
    return "Each transistor of the DC feedback carries the current below at [join $corners { and }] without leakage, from the design's run, beside the drain current of a copy of it alone, of its type and size, with its gate on its source and bulk and VDD across it: its leakage at VGS 0, with the junction's and the gate-induced drain currents. Where the leakage comes near the current, the current is set by leakage and not by the bias.$previous_text

[sizing::report::table $header $rows]"
}
