# Equations of the reference

namespace eval sizing::reference {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
}

# Thermal voltage kT/q at a temperature in Celsius
proc sizing::reference::thermal_voltage {temp} {
    variable boltzmann
    variable charge
    return [expr {$boltzmann * ($temp + 273.15) / $charge}]
}

# Charge-collection efficiency of an amplifier of gain A
proc sizing::reference::efficiency {gain cd cf} {
    set miller [expr {$cf * (1.0 + $gain)}]
    return [expr {$miller / ($cd + $miller)}]
}

# Open-loop gain that collects the given fraction of the charge
proc sizing::reference::gain_for_efficiency {efficiency cd cf} {
    if {$efficiency <= 0.0 || $efficiency >= 1.0} {
        error "efficiency must lie between 0 and 1, not $efficiency"
    }
    return [expr {$efficiency * $cd / ((1.0 - $efficiency) * $cf) - 1.0}]
}

# DC feedback ratio Cf / (Cf + CD)
proc sizing::reference::feedback_ratio {cd cf} {
    return [expr {$cf / ($cf + $cd)}]
}

# Least non-dominant pole for stability, mu0 A0 < 2 r0 (CL + mu0 CD) s_m
proc sizing::reference::hurwitz_bound {gain r0 cl cd cf} {
    set mu0 [feedback_ratio $cd $cf]
    set load [expr {$cl + $mu0 * $cd}]
    if {$load <= 0.0 || $r0 <= 0.0} {
        error "the Hurwitz bound needs a positive load and r0"
    }
    return [expr {$mu0 * $gain / (2.0 * $r0 * $load)}]
}

# Drain resistance (L + L0 VDS) / (L0 ID), lengths in m
proc sizing::reference::drain_resistance {l l0 vds id} {
    return [expr {($l + $l0 * $vds) / ($l0 * $id)}]
}

# Weak-inversion transconductance ID / (n kT/q)
proc sizing::reference::weak_gm {id n thermal_voltage} {
    return [expr {$id / ($n * $thermal_voltage)}]
}

# Strong-inversion transconductance sqrt(2 kp W/L ID)
proc sizing::reference::strong_gm {kp ratio id} {
    return [expr {sqrt(2.0 * $kp * $ratio * $id)}]
}
