# The chosen design at tt against the committed report

namespace eval sizing::reproduce {
    # Figure, table, row after the corner, column, tolerance, and whether
    # the tolerance is absolute in the column's unit or relative in %. The
    # efficiency's 0.05 % is a 2 % change of the charge gain forty times
    # over, and A0's 1 % half of a 2 % change of the open-loop gain.
    variable figures {
        supply_current design {} {Supply (uA)} 0.5 absolute
        least_margin design {} {Least margin (mV)} 2 absolute
        gain design {} A0 1 relative
        efficiency design {} {Efficiency (%)} 0.05 absolute
        rise_time design {} {Rise time (ns)} 0.3 absolute
        enc design {} {ENC (e)} 3 absolute
        enc_feedback design {} {ENC of the feedback alone (e)} 1 absolute
        rejection design {} {Rejection (dB)} 0.3 absolute
        phase_margin design {} {Least phase margin (deg)} 0.5 absolute
        rest_point feedback {{no leakage}} {AOUT (V)} 0.002 absolute
    }

    # First columns of each table that the figures come from
    variable tables {
        design {Corner {Supply (uA)} {Least margin (mV)} A0 {Efficiency (%)} {Rise time (ns)} {ENC (e)} {ENC of the feedback alone (e)} {Rejection (dB)} {Least phase margin (deg)}}
        feedback {Corner Leakage {AOUT (V)} {Least margin (mV)}}
    }
}

# The cells of a Markdown table line, trimmed
proc sizing::reproduce::cells {line} {
    return [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
}

# The row of a report's table whose first cells are the given keys, as
# column to cell. The table is the one whose header begins with the given
# columns, and there must be exactly one such table and one such row.
proc sizing::reproduce::row {text columns keys} {
    set found {}
    set lines [split $text \n]
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set header [cells [lindex $lines $i]]
        if {[lrange $header 0 [llength $columns]-1] ne $columns} continue
        if {[llength $found] > 0} {
            error "sizing: the report has two tables with the columns [join $columns {, }]"
        }
        lappend found $header
        for {set j [expr {$i + 2}]} {$j < [llength $lines] && [string match |* [lindex $lines $j]]} {incr j} {
            set row [cells [lindex $lines $j]]
            if {[llength $row] != [llength $header]} {
                error "sizing: a row of the table with the columns [join $columns {, }] has [llength $row] cells, not [llength $header]"
            }
            if {[lrange $row 0 [llength $keys]-1] ne $keys} continue
            if {[llength $found] > 1} {
                error "sizing: the table with the columns [join $columns {, }] has two rows of [join $keys {, }]"
            }
            lappend found $row
        }
    }
    if {[llength $found] == 0} {
        error "sizing: the report has no table with the columns [join $columns {, }]"
    }
    if {[llength $found] == 1} {
        error "sizing: the table with the columns [join $columns {, }] has no row of [join $keys {, }]"
    }
    set result {}
    foreach column [lindex $found 0] cell [lindex $found 1] {
        dict set result $column $cell
    }
    return $result
}

# The number that a cell begins with, such as 51 of "51 (M3)"
proc sizing::reproduce::number {cell where} {
    if {![regexp {^(-?[0-9][0-9.eE+-]*)(\s|$)} $cell -> value] || ![string is double -strict $value]} {
        error "sizing: $where is '$cell', not a number"
    }
    return $value
}

# Every figure of a corner in the committed report and in the reproduced
# one, as a list of {figure committed reproduced tolerance met}
proc sizing::reproduce::compare {committed reproduced corner} {
    variable figures
    variable tables
    set result {}
    foreach {name table keys column tolerance kind} $figures {
        set columns [dict get $tables $table]
        set values {}
        foreach {source text} [list committed $committed reproduced $reproduced] {
            set row [row $text $columns [concat [list $corner] $keys]]
            if {![dict exists $row $column]} {
                error "sizing: the $source report's table with the columns [join $columns {, }] has no column $column"
            }
            lappend values [number [dict get $row $column] "$column at [join [concat [list $corner] $keys] {, }] in the $source report"]
        }
        lassign $values old new
        set allowed [expr {$kind eq "relative" ? abs($old) * $tolerance / 100.0 : $tolerance}]
        lappend result [list $name $old $new $allowed [expr {abs($new - $old) <= $allowed}]]
    }
    return $result
}

# The chosen core, candidate and choices that a sizes file records: its
# title names the design, and the compensation and VCP diode are its
# cc_c and mc2_w, each matched to the study's own list of choices
proc sizing::reproduce::chosen {path} {
    if {![file readable $path]} {
        error "sizing: no sizes file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {^\* Sizes of the preamplifier core \(([a-z_]+)\)} $text -> name]} {
        error "sizing: $path does not name its design on its first line"
    }
    set design {}
    foreach alternative [dict keys $sizing::study::alternatives] {
        foreach candidate [dict keys $sizing::feedback::candidates] {
            if {$name eq "${alternative}_$candidate"} {
                set design [list $alternative $candidate]
            }
        }
    }
    if {$design eq ""} {
        error "sizing: $path names the design $name, which the study does not have"
    }
    lassign $design alternative candidate
    set choices {}
    foreach {choice param unit list} {compensation cc_c f compensations vcp_width mc2_w u vcp_widths} {
        set pattern [string cat {(?:^|\s)} $param {=([0-9.eE+-]+)} $unit {(?:\s|$)}]
        if {![regexp $pattern $text -> value]
                || ![string is double -strict $value]} {
            error "sizing: $path has no $param in ${unit}"
        }
        set scale [expr {$unit eq "f" ? 1e-15 : 1.0}]
        set match {}
        foreach option [dict get $sizing::study::alternatives $alternative $list] {
            if {abs($option - $value * $scale) <= 1e-6 * abs($option)} {
                set match $option
            }
        }
        if {$match eq ""} {
            error "sizing: $path has $param=$value$unit, which is none of the study's choices of $choice"
        }
        dict set choices $choice $match
    }
    return [dict create alternative $alternative candidate $candidate choices $choices]
}
