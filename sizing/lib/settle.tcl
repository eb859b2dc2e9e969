# Settling, deficit and start-up of the core

namespace eval sizing::settle {
    variable settle_figures {base amplitude undershoot excursion_at final}
    variable deficit_figures {amplitude extrapolated deficit}
    variable startup_figures {rest settled_at final}
}

# A deck of the settle, deficit or start-up bench over a span in s. These
# benches follow the core's own DC feedback, so a core that needs the
# analysis-only servo is refused.
proc sizing::settle::deck {kind design corner span {settings {}}} {
    if {![dict exists $design feedback]} {
        error "sizing: the $kind bench needs a core with its DC feedback, and [dict get $design name] has none"
    }
    dict set settings span $span
    return [sizing::benches::deck $kind $design $corner $settings]
}

# Read the settle bench, and refuse a step that is not negative or an
# excursion in the last tenth of the span, where the tail has not turned yet
proc sizing::settle::read_settle {job output} {
    variable settle_figures
    set figures [sizing::benches::figures $output $settle_figures]
    set name [dict get $job name]
    if {[dict get $figures amplitude] <= 0} {
        error "sizing: $name stepped by [dict get $figures amplitude] V, not downward"
    }
    if {[dict get $figures excursion_at] > 0.9} {
        error "sizing: $name found its largest excursion at [dict get $figures excursion_at] of the span, so the span is too short"
    }
    return $figures
}

# Read the deficit bench
proc sizing::settle::read_deficit {job output} {
    variable deficit_figures
    return [sizing::benches::figures $output $deficit_figures]
}

# Read the start-up bench, and refuse a settling at or after a limit in s
proc sizing::settle::read_startup {limit job output} {
    variable startup_figures
    set figures [sizing::benches::figures $output $startup_figures]
    if {[dict get $figures settled_at] >= $limit} {
        error "sizing: [dict get $job name] settled at [dict get $figures settled_at] s, not before $limit s"
    }
    return $figures
}
