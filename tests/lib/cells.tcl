# Helpers of the primitives' tests, run inside Magic. Each test file sets
# ::scratch, the folder that its cases are drawn into.

namespace eval cells {}

# Draw one case of a procedure into its own folder and return the result
proc cells::draw_case {procedure cell params} {
    set outdir [file join $::scratch $cell]
    if {[catch {$procedure $cell $params $outdir} message]} {
        return [list error $message files [llength [glob -nocomplain -directory $outdir *]]]
    }
    return [list ok [file join $outdir $cell]]
}

# Expect a refusal that names the parameter and writes nothing
proc cells::refused {procedure cell params pattern} {
    set result [draw_case $procedure $cell $params]
    if {[lindex $result 0] ne "error"} {
        return "drawn, not refused"
    }
    if {![string match $pattern [dict get $result error]]} {
        return "wrong message: [dict get $result error]"
    }
    if {[dict get $result files] != 0} {
        return "files written"
    }
    if {[file exists [file join $::scratch $cell]]} {
        return "folder written"
    }
    return refused
}

# Expect a drawn cell with its layout and reference netlist
proc cells::drawn {procedure cell params} {
    set result [draw_case $procedure $cell $params]
    if {[lindex $result 0] ne "ok"} {
        return $result
    }
    set base [lindex $result 1]
    if {![file exists $base.mag] || ![file exists [draw::reference [file dirname $base] [file tail $base]]]} {
        return "files missing"
    }
    return drawn
}

# Text of a file
proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# The helpers under their short names, bound to the one procedure that a
# test file draws, or taking the procedure first where none is given
proc cells::bind {args} {
    foreach name {draw_case refused drawn} {
        interp alias {} $name {} cells::$name {*}$args
    }
}
