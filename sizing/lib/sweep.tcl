# Device sweeps for the sizing tables

namespace eval sizing::sweep {
    variable here [file dirname [file normalize [info script]]]
    variable types {sg13_lv_nmos sg13_lv_pmos}
    variable lengths {0.13 0.2 0.3 0.5 0.75 1 1.5 2 3 5}
    variable width 10
    variable vmax 1.35
    variable vstep 0.01
    variable dstart 0.05
    variable dstep 0.05

    # Operating-point outputs of the kit's PSP devices, by table column
    variable outputs {
        vgs vgs  vds vds  id ids  gm gm  gmb gmb  gds gds  vth vth  vdsat vdss
        cgg cgg  cgs cgs  cgd cgd  cgsol cgsol  cgdol cgdol  cdd cdd  css css
        cjd cjd  cjs cjs  sid sid  sfl sfl
    }
}

# Short name of a device type
proc sizing::sweep::short {type} {
    return [string range $type end-3 end]
}

# Name of the table of one device, length and corner
proc sizing::sweep::table_name {type l corner} {
    return "[short $type]_l${l}_$corner.tbl"
}

# Number of points of a sweep from start to stop
proc sizing::sweep::count {start stop step} {
    return [expr {int(round(($stop - $start) / $step)) + 1}]
}

# Number of points that one sweep writes
proc sizing::sweep::points {} {
    variable vmax
    variable vstep
    variable dstart
    variable dstep
    return [expr {[count 0 $vmax $vstep] * [count $dstart $vmax $dstep]}]
}

# Vector names that a sweep saves, in column order
proc sizing::sweep::vectors {type} {
    variable outputs
    set names {}
    foreach {column output} $outputs {
        lappend names "@n.xdut.n$type\[$output\]"
    }
    return $names
}

# Write the deck of one sweep
proc sizing::sweep::deck {type l corner} {
    variable here
    variable width
    variable vmax
    variable vstep
    variable dstart
    variable dstep
    if {$type ni {sg13_lv_nmos sg13_lv_pmos}} {
        error "sizing: no sweep for device type $type"
    }
    set handle [open [file join [file dirname $here] device_sweep.sp]]
    set template [read $handle]
    close $handle
    if {$type eq "sg13_lv_nmos"} {
        set gate "g 0"
        set drain "d 0"
    } else {
        set gate "0 g"
        set drain "0 d"
    }
    return [string map [list \
        @LIBRARY@ [sizing::corners::library [dict get $corner process]] \
        @TEMP@ [dict get $corner temp] \
        @GATE@ $gate @DRAIN@ $drain @TYPE@ $type @W@ $width @L@ $l \
        @SAVES@ [join [vectors $type]] \
        @VMAX@ $vmax @VSTEP@ $vstep @DSTART@ $dstart @DSTEP@ $dstep] $template]
}

# The lines of a file without its leading and trailing blank space, or stop
# with a message where the file is missing
proc sizing::sweep::lines {path missing} {
    if {![file exists $path]} {
        error "sizing: $missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [split [string trim $text] \n]
}

# The fields of a line of numbers, or stop where there are more or fewer
# than a count or one is not a finite number
proc sizing::sweep::numbers {line count where} {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != $count} {
        error "sizing: $where has [llength $fields] fields, not $count"
    }
    foreach field $fields {
        if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
            error "sizing: $where has the value '$field'"
        }
    }
    return $fields
}

# Turn what a sweep wrote into a table, or stop on anything unexpected
proc sizing::sweep::convert {raw type meta table} {
    variable outputs
    set lines [lines $raw "the sweep wrote no $raw"]
    if {[llength $lines] < 2} {
        error "sizing: $raw holds no data"
    }

    # Header: the sweep scale, then the saved vectors in order
    set header [join [regexp -all -inline {\S+} [lindex $lines 0]]]
    set expected [concat v-sweep [vectors $type]]
    if {$header ne [join $expected]} {
        error "sizing: $raw has the header '$header'"
    }

    set points [dict get $meta points]
    set rows [lrange $lines 1 end]
    if {[llength $rows] != $points} {
        error "sizing: $raw has [llength $rows] rows, not $points"
    }
    set per_line [llength $expected]
    set columns [dict keys $outputs]
    set body {}
    set number 1
    foreach line $rows {
        incr number
        set fields [numbers $line $per_line "line $number of $raw"]

        # The device's own VGS must be the swept gate voltage
        set sweep [lindex $fields 0]
        set vgs [lindex $fields 1]
        if {abs($vgs - $sweep) > 1e-6} {
            error "sizing: line $number of $raw has VGS $vgs at the swept $sweep"
        }
        lappend body [join [lrange $fields 1 end]]
    }

    # Write the table whole or not at all
    set handle [open $table.new w]
    puts $handle "# sizing table: $meta"
    puts $handle [join $columns]
    puts $handle [join $body \n]
    close $handle
    file rename -force $table.new $table
    return $table
}

# Check one finished sweep and write its table
proc sizing::sweep::finish {job output} {
    set folder [dict get $job folder]
    convert [file join $folder sweep.txt] [dict get $job type] [dict get $job meta] [dict get $job table]

    # Keep the deck and log, but not the raw data that the table repeats
    file delete [file join $folder sweep.txt]
    return [dict get $job table]
}

# Run every sweep, a given number at a time, and return the failures
proc sizing::sweep::run_all {jobs workers spiceinit} {
    lassign [sizing::runner::run_all $jobs $workers $spiceinit] failures
    return $failures
}

# Jobs for every device type, length and corner
proc sizing::sweep::jobs {corners folder} {
    variable types
    variable lengths
    variable width
    set jobs {}
    foreach type $types {
        foreach l $lengths {
            foreach corner $corners {
                set name [file rootname [table_name $type $l [dict get $corner name]]]
                set meta [dict create type $type l $l w $width \
                    corner [dict get $corner name] \
                    library [sizing::corners::library [dict get $corner process]] \
                    temp [dict get $corner temp] points [points]]
                lappend jobs [dict create name $name type $type meta $meta \
                    deck [deck $type $l $corner] finish sizing::sweep::finish \
                    folder [file join $folder runs $name] \
                    table [file join $folder tables [table_name $type $l [dict get $corner name]]]]
            }
        }
    }
    return $jobs
}

# The report's section of the device tables, swept at the given corners
proc sizing::sweep::section {corners} {
    variable width
    variable vmax
    variable vstep
    variable dstart
    variable dstep
    variable lengths
    return "## Device tables

Each table holds one sg13_lv_nmos or sg13_lv_pmos of $width um width and one finger at one corner, with source and bulk joined. The gate voltage is swept from 0 to $vmax V in steps of [expr {int($vstep * 1000)}] mV, and the drain voltage from $dstart V to $vmax V in steps of [expr {int($dstep * 1000)}] mV, both as magnitudes for the pMOS. Each point holds the model's drain current, gm, gmb, gds, threshold, VDSsat, intrinsic and overlap gate capacitances, junction capacitances, and the drain current's thermal (sid) and 1/f (sfl, at 1 Hz) noise densities. The drain noise of `.noise` agrees with sid + sfl / f up to 10 MHz, and above about 100 MHz the model's induced gate noise adds to it. There is a table for each length of [join $lengths {, }] um at each of the [llength $corners] corners of the locked limits. The tables lie in `build/sizing/tables/`, and `sizing/lib/tables.tcl` reads them (for example the width that carries a current at a given gm/ID)."
}
