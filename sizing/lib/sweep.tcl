# Device sweeps for the sizing tables

namespace eval sizing::sweep {
    variable here [file dirname [file normalize [info script]]]
    variable ngspice ngspice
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
    variable pending {}
    variable finished {}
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

# Turn what a sweep wrote into a table, or stop on anything unexpected
proc sizing::sweep::convert {raw type meta table} {
    variable outputs
    if {![file exists $raw]} {
        error "sizing: the sweep wrote no $raw"
    }
    set handle [open $raw]
    set lines [split [string trim [read $handle]] \n]
    close $handle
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
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $per_line} {
            error "sizing: line $number of $raw has [llength $fields] fields, not $per_line"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                error "sizing: line $number of $raw has the value '$field'"
            }
        }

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

# Start one sweep in its own folder
proc sizing::sweep::start {job spiceinit} {
    variable ngspice
    set folder [dict get $job folder]
    file delete -force $folder
    file mkdir $folder
    file copy $spiceinit [file join $folder .spiceinit]
    set handle [open [file join $folder sweep.sp] w]
    puts $handle [dict get $job deck]
    close $handle

    set here [pwd]
    cd $folder
    set status [catch {open |[list {*}[auto_execok $ngspice] -b sweep.sp 2>@1] r} channel]
    cd $here
    if {$status} {
        error "sizing: could not start $ngspice in $folder: $channel"
    }
    fconfigure $channel -blocking 0
    fileevent $channel readable [list sizing::sweep::collect $channel $job]
    return $channel
}

# Read a running sweep, and record it when it ends
proc sizing::sweep::collect {channel job} {
    variable pending
    variable finished
    dict append pending $channel [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set failed [catch {close $channel} message]
    set output [dict get $pending $channel]
    dict unset pending $channel
    lappend finished [list $job $failed $output]
}

# Check one finished sweep and write its table
proc sizing::sweep::finish {job failed output} {
    set folder [dict get $job folder]
    set handle [open [file join $folder sweep.log] w]
    puts $handle $output
    close $handle
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            error "sizing: ngspice reported an error in $folder: [string trim $line]"
        }
    }
    if {$failed} {
        error "sizing: ngspice failed in $folder: [lindex [split [string trim $output] \n] end]"
    }
    convert [file join $folder sweep.txt] [dict get $job type] [dict get $job meta] [dict get $job table]

    # Keep the deck and log, but not the raw data that the table repeats
    file delete [file join $folder sweep.txt]
}

# Run every sweep, a given number at a time, and return the failures
proc sizing::sweep::run_all {jobs workers spiceinit} {
    variable ngspice
    variable pending
    variable finished
    if {[auto_execok $ngspice] eq ""} {
        error "sizing: $ngspice is not on the PATH"
    }
    if {![file exists $spiceinit]} {
        error "sizing: $spiceinit is missing: run make build/spiceinit"
    }
    if {![string is integer -strict $workers] || $workers < 1} {
        error "sizing: the number of workers must be a positive integer, not '$workers'"
    }
    set pending {}
    set finished {}
    set queue $jobs
    set running 0
    set failures {}
    set done 0
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $workers && [llength $queue] > 0} {
            set job [lindex $queue 0]
            set queue [lrange $queue 1 end]
            if {[catch {start $job $spiceinit} message]} {
                lappend failures $message
                continue
            }
            incr running
        }
        if {$running == 0} break
        vwait sizing::sweep::finished
        foreach item $finished {
            lassign $item job failed output
            incr running -1
            incr done
            if {[catch {finish $job $failed $output} message]} {
                lappend failures $message
                puts "  failed [dict get $job name]: $message"
            } else {
                puts "  swept [dict get $job name] ($done of [llength $jobs])"
            }
        }
        set finished {}
    }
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
                    deck [deck $type $l $corner] \
                    folder [file join $folder runs $name] \
                    table [file join $folder tables [table_name $type $l [dict get $corner name]]]]
            }
        }
    }
    return $jobs
}
