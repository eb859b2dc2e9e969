* mos_fingers_bias characterisation

.param vgs=0.6
* Bias the diode at M2's design current (i_m2 of blocks/csa/sizes.spice), as
* this slice is the whole of M2.
.param idiode=84.23u

Vdd vdd 0 {vdd}

* Fixed bias of the cell and of one kit finger
Vgate gate 0 {vgs}
Vdrain drain 0 {vgs}
Vdrain_ref drain_ref 0 {vgs}
Xcell drain gate 0 0 mos_fingers_bias
Xref drain_ref gate 0 0 sg13_lv_nmos w=6.385u l=2u ng=1

* Diode fed a fixed current from the supply, with a unit AC current on top
Xdiode diode diode 0 0 mos_fingers_bias
Idiode vdd diode dc {idiode} ac 1

.control
op
let current = -i(vdrain)
let current_ratio = current / (-i(vdrain_ref))
let drain_current = current * 1e6
print current_ratio drain_current
ac lin 1 10 10
let gm_id = 1 / (mag(v(diode)) * @idiode[dc])
print gm_id
.endc

.end
