# Equations of the reference

namespace eval sizing::reference {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19

    # Parameters of the reference, and the script's own temperature and length
    variable parameters {
        cd 10e-12 cf 0.2e-12 collection 0.99 a0 1e4 r0 5e6 loads {0.1e-12 0.5e-12}
        l 0.6e-6 l0 0.15e-6 vds 0.8 id 100e-6 n 1.85 kp 145e-6
        stated {gain 4950 bound_0.1e-12 6.62e7 bound_0.5e-12 2.81e7 rd 48e3 gm 2.16e-3}
    }
    variable own_temp 27
    variable own_l 0.5e-6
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

# The report's section of the reference's numbers from its own parameters
proc sizing::reference::section {} {
    variable parameters
    variable own_temp
    variable own_l
    puts "reference numbers"
    dict with parameters {}
    set gain [gain_for_efficiency $collection $cd $cf]
    set rows [list [list "open-loop gain for 99 % collection" 4950 [format %.0f $gain] \
        "CD 10 pF, Cf 0.2 pF (the text rounds to 4950)"]]
    puts [format "  A = %.1f" $gain]
    foreach load $loads {
        set bound [hurwitz_bound $a0 $r0 $load $cd $cf]
        puts [format "  s_m > %.4g rad/s at CL %g pF" $bound [expr {$load * 1e12}]]
        lappend rows [list "Hurwitz bound on s_m, CL [sizing::report::number [expr {$load * 1e12}]] pF" \
            [dict get $stated bound_$load] [sizing::report::number $bound 4] \
            "Cf 0.2 pF, CD 10 pF, A0 1e4, r0 5 MOhm, mu0 A0 < 2 r0 (CL + mu0 CD) s_m"]
    }
    set rd [drain_resistance $l $l0 $vds $id]
    set rd_own [drain_resistance $own_l $l0 $vds $id]
    lappend rows [list "drain resistance rd" "48 kOhm" \
        "[sizing::report::ohms $rd] at L 0.6 um, [sizing::report::ohms $rd_own] at L 0.5 um" \
        "lambda = 0.15e-6 / L, VDS 0.8 V, ID 100 uA; compared only"]
    set ut_own [thermal_voltage $own_temp]
    set gm_own [weak_gm $id $n $ut_own]
    set ut_stated [expr {$id / ($n * [dict get $stated gm])}]
    lappend rows [list "weak-inversion gm" "2.16 mS" \
        [format "%.3g mS at kT/q %.2f mV (27 C)" [expr {$gm_own * 1e3}] [expr {$ut_own * 1e3}]] \
        [format "n 1.85, ID 100 uA; 2.16 mS needs kT/q %.2f mV; compared only" [expr {$ut_stated * 1e3}]]]
    puts [format "  rd = %.4g Ohm at L 0.6 um, %.4g Ohm at L 0.5 um" $rd $rd_own]
    puts [format "  gm = %.4g S at kT/q %.5f V" $gm_own $ut_own]

    return "## The reference's numbers

The script first evaluates the equations of Ikeda, \"Electronics for Particle Measurement\", sections 7.1, 7.2 and 7.4, with the reference's own parameters. The script's own kT/q is taken at 27 C, and its own length is that of the input FET, 0.5 um.

[sizing::report::table {Figure Reference {This script} Parameters} $rows]"
}
