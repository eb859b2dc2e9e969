# Closed p+ substrate-tap ring

source [file join [file dirname [info script]] lib rings.tcl]

# The ring's contact rows are inset 70 nm from each edge, so the narrowest
# ring of 0.3 um holds contacts of 0.16 um
proc ring_substrate {cell params {outdir build/own}} {
    return [rings::cell ring_substrate $cell $params $outdir 1.0 {psd psc} B]
}
