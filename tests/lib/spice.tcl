# ngspice helpers for tests

namespace eval spice {
    variable ngspice ngspice
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# Read a figure printed as "name = number"
proc spice::figure {output name} {
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(.*?)\s*$} $line -> key value] && $key eq $name} {
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        error "ngspice printed no figure $name"
    }
    set value [lindex $values end]
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        error "ngspice printed a garbled figure $name = '$value'"
    }
    return [expr {double($value)}]
}

# Read a figure printed as "name = number unit", in that unit only
proc spice::figure_in {output name unit} {
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s+(\S+)\s*$} $line -> key value given] && $key eq $name} {
            lappend values [list $value $given]
        }
    }
    if {[llength $values] == 0} {
        error "ngspice printed no figure $name in a unit"
    }
    lassign [lindex $values end] value given
    if {$given ne $unit} {
        error "ngspice printed $name in $given, not $unit"
    }
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "ngspice printed a garbled figure $name = '$value'"
    }
    return [expr {double($value)}]
}

# Join a title, the model corner, includes and a deck body
proc spice::deck {title corner includes body} {
    set lines [list "* $title" \
        ".lib \$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib $corner"]
    foreach path $includes {
        lappend lines ".include [file normalize $path]"
    }
    lappend lines $body
    return [join $lines \n]
}

# Return a deck file without its title line
proc spice::body {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [join [lrange [split $text \n] 1 end] \n]
}

# Return the .param lines of a deck file
proc spice::params {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [join [lsearch -all -inline -regexp [split $text \n] {^\.param\s}] \n]
}

# Run a deck in its own folder and return what ngspice printed
proc spice::run {folder deck} {
    variable ngspice
    variable root
    if {[auto_execok $ngspice] eq ""} {
        error "$ngspice is not on the PATH"
    }
    set spiceinit [file join $root build spiceinit]
    if {![file exists $spiceinit]} {
        error "$spiceinit is missing: run make build/spiceinit"
    }
    file delete -force $folder
    file mkdir $folder
    file copy $spiceinit [file join $folder .spiceinit]
    set handle [open [file join $folder run.sp] w]
    puts $handle $deck
    close $handle

    # Run with one thread and the kit's paths
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $folder
    set status [catch {exec {*}[auto_execok $ngspice] -b run.sp 2>@1} output]
    cd $here

    # Keep the log, then refuse a failed run
    set handle [open [file join $folder run.log] w]
    puts $handle $output
    close $handle
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            error "ngspice reported an error in $folder: [string trim $line]"
        }
    }
    if {$status} {
        error "ngspice failed in $folder: [lindex [split $output \n] end]"
    }
    return $output
}

# Compare a figure with its reference within a relative tolerance
proc spice::compare {value reference tolerance} {
    set deviation [expr {abs($value / $reference - 1.0)}]
    if {$deviation <= $tolerance} {
        return "within [expr {$tolerance * 100}] %"
    }
    return [format "%g and %g are %.2f %% apart" $value $reference [expr {$deviation * 100}]]
}
