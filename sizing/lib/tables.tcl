# Device tables of the sizing sweeps

namespace eval sizing::table {
    variable required {
        vgs vds id gm gmb gds vth vdsat cgg cgs cgd cgsol cgdol cdd css cjd cjs sid sfl
    }
    # Quantities that scale with the width at a given current density
    variable extensive {id gm gmb gds cgg cgs cgd cgsol cgdol cdd css cjd cjs sid sfl}
    # Quantities that change by a factor for each step of VGS in weak inversion
    variable geometric {id gm gmb gds sid sfl}
    variable cache {}
}

# Read a table, or stop with a message on anything missing or garbled
proc sizing::table::load {path} {
    variable required
    set lines [sizing::sweep::lines $path "missing table $path (run make sizing)"]

    # Header: the sweep's settings, then the column names
    if {![regexp {^# sizing table: (.*)$} [lindex $lines 0] -> meta]
            || [catch {dict size $meta}]} {
        error "sizing: $path has no table header"
    }
    foreach key {type l w corner points} {
        if {![dict exists $meta $key]} {
            error "sizing: the header of $path has no $key"
        }
    }
    set columns [lindex $lines 1]
    foreach name $required {
        if {$name ni $columns} {
            error "sizing: $path has no column $name"
        }
    }
    set rows [lrange $lines 2 end]
    if {[llength $rows] != [dict get $meta points]} {
        error "sizing: $path has [llength $rows] rows, not [dict get $meta points]"
    }

    # Rows grouped by drain voltage, each group ordered by gate voltage
    set vgs_index [lsearch -exact $columns vgs]
    set vds_index [lsearch -exact $columns vds]
    set slices {}
    set number 2
    foreach line $rows {
        incr number
        set line [sizing::sweep::numbers $line [llength $columns] "line $number of $path"]
        dict lappend slices [format %.4f [lindex $line $vds_index]] $line
    }
    set ordered {}
    foreach key [lsort -real [dict keys $slices]] {
        dict set ordered $key [lsort -real -index $vgs_index [dict get $slices $key]]
    }
    return [dict create path $path meta $meta columns $columns slices $ordered]
}

# Load a table of the sweep folder once
proc sizing::table::get {folder type l corner} {
    variable cache
    set path [file join $folder tables [sizing::sweep::table_name $type $l $corner]]
    if {![dict exists $cache $path]} {
        dict set cache $path [load $path]
    }
    return [dict get $cache $path]
}

# Forget every loaded table
proc sizing::table::forget {} {
    variable cache
    set cache {}
}

# Width of the swept device in um
proc sizing::table::width {table} {
    return [dict get $table meta w]
}

# One row as a dict of column values
proc sizing::table::row_dict {table row} {
    set result {}
    foreach name [dict get $table columns] value $row {
        dict set result $name $value
    }
    return $result
}

# Blend two rows, with weight t on the second, currents and their noise geometrically
proc sizing::table::blend {table first second t} {
    variable geometric
    set result {}
    foreach name [dict get $table columns] a $first b $second {
        if {$name in $geometric && $a > 0 && $b > 0} {
            lappend result [expr {$a * pow($b / $a, $t)}]
        } else {
            lappend result [expr {$a + $t * ($b - $a)}]
        }
    }
    return $result
}

# Rows at a drain voltage, between two swept drain voltages if need be
proc sizing::table::slice {table vds} {
    set keys [dict keys [dict get $table slices]]
    set low [lindex $keys 0]
    set high [lindex $keys end]
    if {$vds < $low - 1e-9 || $vds > $high + 1e-9} {
        error "sizing: VDS $vds lies outside the swept $low to $high V of [dict get $table path]"
    }
    set below $low
    foreach key $keys {
        if {$key <= $vds + 1e-9} {
            set below $key
        }
    }
    set rows [dict get $table slices $below]
    if {abs($below - $vds) < 1e-9 || $below == $high} {
        return $rows
    }
    set above [lindex $keys [expr {[lsearch -exact $keys $below] + 1}]]
    set t [expr {($vds - $below) / ($above - $below)}]
    set result {}
    foreach first $rows second [dict get $table slices $above] {
        lappend result [blend $table $first $second $t]
    }
    return $result
}

# Value of a derived quantity of a row: a column, density (A per m) or gm_id (1/V)
proc sizing::table::quantity {table row name} {
    set values [row_dict $table $row]
    switch -- $name {
        density {
            return [expr {[dict get $values id] / ([width $table] * 1e-6)}]
        }
        gm_id {
            return [expr {[dict get $values gm] / [dict get $values id]}]
        }
        default {
            if {![dict exists $values $name]} {
                error "sizing: no quantity $name in [dict get $table path]"
            }
            return [dict get $values $name]
        }
    }
}

# Row where a quantity that rises with VGS reaches a target, on a log or linear scale
proc sizing::table::rising {table rows name target scale} {
    set previous {}
    foreach row $rows {
        set value [quantity $table $row $name]
        if {$value >= $target} {
            if {$previous eq ""} {
                error "sizing: $name $target lies below the swept range of [dict get $table path]"
            }
            set last [quantity $table $previous $name]
            if {$scale eq "log"} {
                set t [expr {(log($target) - log($last)) / (log($value) - log($last))}]
            } else {
                set t [expr {($target - $last) / ($value - $last)}]
            }
            return [blend $table $previous $row $t]
        }
        set previous $row
    }
    error "sizing: $name $target lies above the swept range of [dict get $table path]"
}

# Row where gm/ID, falling with VGS above weak inversion, reaches a target on a log scale
proc sizing::table::falling {table rows target} {
    set next {}
    foreach row [lreverse $rows] {
        set value [quantity $table $row gm_id]
        if {$value >= $target} {
            if {$next eq ""} {
                error "sizing: gm/ID $target lies below the swept range of [dict get $table path]"
            }
            set lower [quantity $table $next gm_id]
            set t [expr {log($target / $value) / log($lower / $value)}]
            return [blend $table $row $next $t]
        }
        set next $row
    }
    error "sizing: gm/ID $target lies above the swept range of [dict get $table path]"
}

# Operating point at a drain voltage and a current density in A per m
proc sizing::table::at_density {table vds density} {
    if {$density <= 0} {
        error "sizing: the current density must be positive, not $density"
    }
    return [row_dict $table [rising $table [slice $table $vds] density $density log]]
}

# Operating point at a drain voltage and a gm/ID in 1/V
proc sizing::table::at_gm_id {table vds gm_id} {
    return [row_dict $table [falling $table [slice $table $vds] $gm_id]]
}

# Operating point at a drain and a gate voltage
proc sizing::table::at_vgs {table vds vgs} {
    return [row_dict $table [rising $table [slice $table $vds] vgs $vgs linear]]
}

# Width in um that carries a current at a gm/ID
proc sizing::table::width_for {table id gm_id vds} {
    set point [at_gm_id $table $vds $gm_id]
    return [expr {$id / [dict get $point id] * [width $table]}]
}

# A device of width w um carrying a current: its operating point, scaled
proc sizing::table::device {table w id vds} {
    variable extensive
    if {$w <= 0} {
        error "sizing: the width must be positive, not $w"
    }
    set point [at_density $table $vds [expr {$id / ($w * 1e-6)}]]
    set scale [expr {double($w) / [width $table]}]
    foreach name $extensive {
        dict set point $name [expr {[dict get $point $name] * $scale}]
    }
    dict set point w $w
    return $point
}
