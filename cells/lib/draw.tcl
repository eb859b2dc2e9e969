# Drawing helpers for the primitives

namespace eval draw {
    # Magic's internal grid on IHP SG13G2
    variable grid_nm 5
}

# Convert nanometres to a Magic distance
proc draw::um {nm} {
    return [format %.3fum [expr {$nm / 1000.0}]]
}

# Paint one rectangle given in nanometres
proc draw::rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "draw::rect: empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Label a rectangle and make it a port
proc draw::pin {name layer index x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    # Magic's port command fails inside a namespace, so run it at global level
    uplevel #0 [list label $name c $layer]
    uplevel #0 [list port make $index]
}

# Round nanometres up to the grid
proc draw::snap_up {nm} {
    variable grid_nm
    return [expr {int(ceil(double($nm) / $grid_nm)) * $grid_nm}]
}

# Round nanometres down to the grid
proc draw::snap_down {nm} {
    variable grid_nm
    return [expr {int(floor(double($nm) / $grid_nm)) * $grid_nm}]
}

# Read a length in micrometres as whole nanometres on the grid
proc draw::length_nm {proc_name key value minimum_um maximum_um} {
    if {![string is double -strict $value]} {
        error "$proc_name: $key must be a number in um, got '$value'"
    }
    if {$value < $minimum_um - 1e-9} {
        error "$proc_name: $key = $value um is below the minimum of $minimum_um um"
    }
    if {$value > $maximum_um + 1e-9} {
        error "$proc_name: $key = $value um is above the maximum of $maximum_um um"
    }
    variable grid_nm
    set nm [expr {round($value * 1000.0)}]
    if {abs($nm - $value * 1000.0) > 1e-6 || $nm % $grid_nm != 0} {
        error "$proc_name: $key = $value um is off the 0.005 um grid"
    }
    return $nm
}

# Read a whole number within limits
proc draw::count {proc_name key value minimum maximum} {
    if {![string is integer -strict $value]} {
        error "$proc_name: $key must be a whole number, got '$value'"
    }
    if {$value < $minimum} {
        error "$proc_name: $key = $value is below the minimum of $minimum"
    }
    if {$value > $maximum} {
        error "$proc_name: $key = $value is above the maximum of $maximum"
    }
    return [expr {int($value)}]
}

# Check that a parameter dict holds only known keys and every required one
proc draw::parameters {proc_name params defaults required} {
    if {[catch {dict size $params}]} {
        error "$proc_name: parameters must be a dict of key and value, got '$params'"
    }
    set known [concat [dict keys $defaults] $required]
    dict for {key value} $params {
        if {$key ni $known} {
            error "$proc_name: unknown parameter '$key' (known: [lsort $known])"
        }
    }
    foreach key $required {
        if {![dict exists $params $key]} {
            error "$proc_name: parameter '$key' is missing"
        }
    }
    return [dict merge $defaults $params]
}

# Check that a parameter takes one of its allowed values
proc draw::choice {proc_name key value allowed} {
    if {$value ni $allowed} {
        error "$proc_name: $key must be [join $allowed { or }], got '$value'"
    }
    return $value
}

# Check that no cell of the name exists in this Magic session
proc draw::unused {proc_name cell} {
    if {[lsearch -exact [cellname list allcells] $cell] >= 0} {
        error "$proc_name: cell '$cell' exists already in this Magic session"
    }
}

# Check a cell name before any file is written
proc draw::cell_name {proc_name cell} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {
        error "$proc_name: cell name '$cell' must start with a letter and hold only letters, digits and _"
    }
    return $cell
}

# Path of a cell's reference netlist. It lies in a folder of its own,
# because Magic's ext2spice writes CELL.spice beside the layout and would
# overwrite a reference netlist of that name there.
proc draw::reference {outdir cell} {
    return [file join $outdir reference $cell.spice]
}

# Write a cell's reference netlist from its lines
proc draw::write_reference {outdir cell lines} {
    set path [reference $outdir $cell]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# Save a cell into its folder; saving by path renames the cell after the
# path, so save from the folder
proc draw::save_cell {proc_name cell outdir} {
    file mkdir $outdir
    set here [pwd]
    cd $outdir
    # Magic's save fails inside a namespace, so run it at global level
    set failed [catch {uplevel #0 [list save $cell]} message]
    cd $here
    if {$failed} {
        error "$proc_name: saving $cell failed: $message"
    }
}
