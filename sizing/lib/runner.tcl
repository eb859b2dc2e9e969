# Parallel ngspice runs, one folder each

namespace eval sizing::runner {
    variable ngspice ngspice
    variable pending {}
    variable finished {}
}

# Run the body of a sizing script at the global level. A failure whose
# message starts with "sizing:" has a known cause and prints alone, any
# other with its trace; either exits with 1.
proc sizing::runner::script {body} {
    try {
        uplevel #0 $body
    } on error {message options} {
        puts stderr $message
        if {![string match "sizing:*" $message]} {
            puts stderr [dict get $options -errorinfo]
        }
        exit 1
    }
}

# Run ngspice with one thread and the kit's paths
proc sizing::runner::environment {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        set env(PDK_ROOT) /opt/pdk
    }
    set env(PDK) ihp-sg13g2
    set env(OMP_NUM_THREADS) 1
}

# Start one run in its own folder
proc sizing::runner::start {job spiceinit} {
    variable ngspice
    set folder [dict get $job folder]
    file delete -force $folder
    file mkdir $folder
    file copy $spiceinit [file join $folder .spiceinit]
    set handle [open [file join $folder run.sp] w]
    puts $handle [dict get $job deck]
    close $handle

    set here [pwd]
    cd $folder
    set status [catch {open |[list {*}[auto_execok $ngspice] -b run.sp 2>@1] r} channel]
    cd $here
    if {$status} {
        error "sizing: could not start $ngspice in $folder: $channel"
    }
    fconfigure $channel -blocking 0
    fileevent $channel readable [list sizing::runner::collect $channel $job]
    return $channel
}

# Read a running simulation, and record it when it ends
proc sizing::runner::collect {channel job} {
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

# Keep the log of a finished run, and refuse an error or a failed exit
proc sizing::runner::checked {job failed output} {
    set folder [dict get $job folder]
    set handle [open [file join $folder run.log] w]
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
    return $output
}

# Run every job, a given number at a time. Each job's finish command gets
# the job and what ngspice printed. Returns the failures, and the results by name.
proc sizing::runner::run_all {jobs workers spiceinit} {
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
    environment
    set pending {}
    set finished {}
    set queue $jobs
    set running 0
    set failures {}
    set results {}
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
        vwait sizing::runner::finished
        foreach item $finished {
            lassign $item job failed output
            incr running -1
            incr done
            set name [dict get $job name]
            if {[catch {
                set output [checked $job $failed $output]
                {*}[dict get $job finish] $job $output
            } result]} {
                lappend failures $result
                puts "  failed $name: $result"
            } else {
                dict set results $name $result
                if {[dict exists $job quiet] && [dict get $job quiet]} continue
                puts "  ran $name ($done of [llength $jobs])"
            }
        }
        set finished {}
    }
    return [list $failures $results]
}

# Workers to run at once: SIZING_WORKERS, or one a core. nproc answers 1
# where OMP_NUM_THREADS=1 is set, as it is here and in CI, so it runs without it.
proc sizing::runner::workers {} {
    global env
    if {[info exists env(SIZING_WORKERS)]} {
        return $env(SIZING_WORKERS)
    }
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count]} {
        error "sizing: nproc failed: $count"
    }
    return $count
}
