# Build every primitive case

set root [file normalize [file join [file dirname [info script]] ..]]
set outdir [file join $root build cells]
file mkdir $outdir

# Draw each case of each proc that has a cases file
set failed 0
foreach cases [lsort [glob -nocomplain [file join $root tests cases *.cases]]] {
    set proc_name [file rootname [file tail $cases]]
    source [file join $root cells $proc_name.tcl]
    set handle [open $cases]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lassign $line cell params
        puts "drawing $cell with $proc_name"
        if {[catch {$proc_name $cell $params $outdir} message]} {
            puts stderr "failed: $cell: $message"
            set failed 1
        }
    }
}
if {$failed} {
    puts stderr "build.tcl: some cells failed"
    exit 1
}
puts "built [llength [glob -nocomplain -directory $outdir *.mag]] cells"
quit -noprompt
