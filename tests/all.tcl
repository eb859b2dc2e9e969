# Unit test runner

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set suite [expr {$argc > 0 ? [file normalize [lindex $argv 0]] : $here}]
set magic_command [list magic -dnull -noconsole -rcfile \
    [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]]

# Read the listed misses
set misses {}
set misses_file [file join $suite misses]
if {[file exists $misses_file]} {
    set handle [open $misses_file]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        # The test's name, then the reason as written
        regexp {^(\S+)\s*(.*)$} $line -> name reason
        dict set misses $name $reason
    }
    close $handle
}

# Run each test file in its own process
set passed 0
set failed 0
set unlisted {}
set broken {}
foreach file [lsort [glob -nocomplain -directory $suite *.test]] {
    set name [file tail $file]
    puts "running $name"
    flush stdout
    if {[string match *.magic.test $name]} {
        set ::env(MAGIC_TEST_FILE) $file
        set command [concat $magic_command [list [file join $here lib in_magic.tcl]]]
    } else {
        set command [list tclsh $file]
    }
    set pipe [open |[concat $command [list 2>@1]] r]
    set total_seen 0
    set in_failure 0
    while {[gets $pipe line] >= 0} {
        if {$in_failure && ![regexp {^==== (\S+) FAILED} $line]} {
            puts "    $line"
            continue
        }
        if {[regexp {^==== \S+ .+ FAILED$} $line]} {
            set in_failure 1
            puts "    $line"
        } elseif {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> test]} {
            puts "  pass $test"
        } elseif {[regexp {^==== (\S+) FAILED} $line -> test]} {
            set in_failure 0
            if {[dict exists $misses $test]} {
                puts "  FAIL $test (listed miss: [dict get $misses $test])"
            } else {
                puts "  FAIL $test"
                lappend unlisted $test
            }
        } elseif {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> all ok skipped bad]} {
            incr passed $ok
            incr failed $bad
            set total_seen 1
            if {$skipped > 0} {
                puts "  $skipped skipped in $name"
                lappend broken "$name skipped $skipped"
            }
        }
    }
    if {[catch {close $pipe} message]} {
        puts "  $name exited with an error: [lindex [split $message \n] 0]"
        lappend broken "$name exited with an error"
    }
    if {!$total_seen} {
        puts "  $name printed no totals"
        lappend broken "$name printed no totals"
    }
}

# Summary
if {$passed + $failed == 0} {
    lappend broken "no test ran in $suite"
}
foreach item $broken {
    puts "broken: $item"
    incr failed
}
foreach test $unlisted {
    puts "unlisted failure: $test"
}
set summary "$passed passed, $failed failed"
set summary_file [expr {$argc > 1 ? [lindex $argv 1] : [file join $root build tests summary]}]
file mkdir [file dirname $summary_file]
set handle [open $summary_file w]
puts $handle $summary
close $handle
puts $summary
exit [expr {[llength $unlisted] + [llength $broken] > 0}]
