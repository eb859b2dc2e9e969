# Worst corners and Markdown tables

namespace eval sizing::report {
    namespace export number
}

# Corner of the least (min) or greatest (max) value of a dict of corner to value
proc sizing::report::worst {values sense} {
    if {$sense ni {min max}} {
        error "sizing: worst takes min or max, not $sense"
    }
    if {[dict size $values] == 0} {
        error "sizing: worst has no values"
    }
    set best_corner {}
    set best_value {}
    dict for {corner value} $values {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "sizing: corner $corner has the value '$value'"
        }
        if {$best_corner eq ""
                || ($sense eq "min" && $value < $best_value)
                || ($sense eq "max" && $value > $best_value)} {
            set best_corner $corner
            set best_value $value
        }
    }
    return $best_corner
}

# A Markdown table from a header list and a list of rows
proc sizing::report::table {header rows} {
    set lines [list "| [join $header { | }] |"]
    set rule {}
    foreach item $header {
        lappend rule ---
    }
    lappend lines "|[join $rule |]|"
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            error "sizing: a table row has [llength $row] cells, not [llength $header]"
        }
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}

# A number with a given count of significant digits
proc sizing::report::number {value {digits 3}} {
    return [format "%.${digits}g" $value]
}
