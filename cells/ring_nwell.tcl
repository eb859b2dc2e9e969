# Closed n+ n-well guard ring

source [file join [file dirname [info script]] lib rings.tcl]

# The n-well runs under the ring only, 0.31 um past both of its edges, so
# the inner area stays free for substrate devices
proc ring_nwell {cell params {outdir build/own}} {
    return [rings::cell ring_nwell $cell $params $outdir 2.0 {nsd nsc nwell 310} W]
}
