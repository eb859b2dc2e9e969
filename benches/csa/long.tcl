# Long forms of the preamplifier's benches

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]

# Counts of each bench's long form, for characterisation outside CI
set forms {
    pulse {step 0.1n span 1.1u}
    noise {points 50}
    psrr {points 40}
    settle {span 80m points 32000}
    leakage {span 1m settled 10u}
    step {span 100u step 0.2n}
    vref {points 50}
}

# A bench with the counts of its short form replaced
proc long_form {text counts} {
    set lines [split $text \n]
    set start [lsearch -exact $lines "* Counts of the short form"]
    if {$start < 0} {
        error "long: the bench has no counts of the short form"
    }
    set result [lrange $lines 0 [expr {$start - 1}]]
    lappend result "* Counts of the long form"
    set seen {}
    set index [expr {$start + 1}]
    while {[regexp {^let (\w+) = (\S+)$} [lindex $lines $index] -> name value]} {
        if {![dict exists $counts $name]} {
            error "long: the long form gives no count $name"
        }
        lappend result "let $name = [dict get $counts $name]"
        lappend seen $name
        incr index
    }
    foreach name [dict keys $counts] {
        if {$name ni $seen} {
            error "long: the bench has no count $name"
        }
    }
    lappend result {*}[lrange $lines $index end]
    # The include is relative to the bench's folder, two levels deeper here
    return [string map {".include ../../blocks/" ".include ../../../blocks/"} [join $result \n]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [file join $root build benches csa]
    file mkdir $folder
    dict for {bench counts} $forms {
        set handle [open [file join $here $bench.sp]]
        set text [read $handle]
        close $handle
        set handle [open [file join $folder $bench.sp] w]
        puts -nonewline $handle [long_form $text $counts]
        close $handle
        puts "wrote the long form of $bench"
    }
}
