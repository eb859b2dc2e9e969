# First-cut figures of the folded cascode from the device tables

namespace eval sizing::folded {}

# Drain-source voltage of each device at the assumed node voltages
proc sizing::folded::drain_voltages {nodes} {
    dict with nodes {
        return [dict create \
            M1 [expr {$vref - $n2}] M2 $n2 M3 [expr {$aout - $n2}] \
            M4 [expr {$n1 - $aout}] M5 [expr {$vdd - $n1}]]
    }
}

# Parallel resistance
proc sizing::folded::parallel {a b} {
    return [expr {$a * $b / ($a + $b)}]
}

# Operating points of every device at one corner, from the tables
proc sizing::folded::lookup {folder corner sizes nodes} {
    set points {}
    dict for {name voltage} [drain_voltages $nodes] {
        set device [dict get $sizes $name]
        set table [sizing::table::get $folder [dict get $device type] [dict get $device l] $corner]
        dict set points $name [sizing::table::device $table \
            [dict get $device w] [dict get $device id] $voltage]
    }
    return $points
}

# Sum of some quantities of one device
proc sizing::folded::sum {point names} {
    set total 0.0
    foreach name $names {
        set total [expr {$total + [dict get $point $name]}]
    }
    return $total
}

# Gain, output resistance, node capacitances and the non-dominant pole
proc sizing::folded::figures {points wiring} {
    set r {}
    foreach name {M1 M2 M3 M4 M5} {
        dict set r $name [expr {1.0 / [dict get $points $name gds]}]
    }
    set gm1 [dict get $points M1 gm]

    # Output resistance of the folded side and of the cascoded load
    set folded_node [parallel [dict get $r M1] [dict get $r M2]]
    set gm3 [sum [dict get $points M3] {gm gmb}]
    set down [expr {$gm3 * [dict get $r M3] * $folded_node + [dict get $r M3] + $folded_node}]
    set gm4 [sum [dict get $points M4] {gm gmb}]
    set up [expr {$gm4 * [dict get $r M4] * [dict get $r M5] + [dict get $r M4] + [dict get $r M5]}]
    set r0 [parallel $down $up]

    # Gate of M1, the folded node N2 and the drains at AOUT
    set drain {cdd cgdol cjd}
    set input [sum [dict get $points M1] {cgg cgsol cgdol}]
    set node [expr {$wiring + [sum [dict get $points M1] $drain] + [sum [dict get $points M2] $drain]
        + [sum [dict get $points M3] {css cgsol cjs}]}]
    set drains [expr {[sum [dict get $points M3] $drain] + [sum [dict get $points M4] $drain]}]

    return [dict create r $r gm1 $gm1 rd1 [dict get $r M1] \
        down $down up $up r0 $r0 gain [expr {$gm1 * $r0}] \
        input $input node $node drains $drains pole [expr {$gm3 / $node}]]
}
