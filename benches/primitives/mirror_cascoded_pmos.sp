* mirror_cascoded_pmos characterisation

* 2 uA out of the reference, and the output held 0.4 V above VSS
.param iref=2u vout=0.4

Vdd vdd 0 {vdd}
Iref in 0 dc {iref}
Vout out 0 {vout}
Xcell in out vc vdd vdd mirror_cascoded_pmos

* The cascodes' gate bias: a diode of one unit's cascode at the reference
* current, 0.15 V below VDD
Ic vc 0 dc {iref}
Xcascode vc vc offset vdd sg13_lv_pmos w=2u l=0.5u ng=2
Voffset vdd offset 0.15

.control
op
let output_current = i(vout) * 1e6
let current_ratio = i(vout) / @iref[dc]
print output_current current_ratio
.endc

.end
