* mos_fingers_input characterisation

.param vgs=0.6
* Bias the diode at the current density of M1, its design current (i_m1 of
* blocks/csa/sizes.spice) over 300 um.
.param idiode={58.63u / 300u * 80u}

Vdd vdd 0 {vdd}

* Fixed bias of the cell and of one kit finger
Vgate gate 0 {vdd - vgs}
Vdrain drain 0 {vdd - vgs}
Vdrain_ref drain_ref 0 {vdd - vgs}
Xcell drain gate vdd vdd mos_fingers_input
Xref drain_ref gate vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1

* Diode fed a fixed current, with a unit AC current on top
Xdiode diode diode vdd vdd mos_fingers_input
Idiode diode 0 dc {idiode} ac 1

.control
op
let current = i(vdrain)
let current_ratio = current / i(vdrain_ref)
let drain_current = current * 1e6
print current_ratio drain_current
ac lin 1 10 10
let gm_id = 1 / (mag(v(diode)) * @idiode[dc])
print gm_id
.endc

.end
