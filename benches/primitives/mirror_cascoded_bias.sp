* mirror_cascoded_bias characterisation

* The plan's bias source: IBIAS, 6.4 uA, into the reference, and the output
* held at the folded node's 0.4 V
.param iref=6.4u vout=0.4

Vdd vdd 0 {vdd}
Iref vdd in dc {iref}
Vout out 0 {vout}
Xcell in out vc 0 0 mirror_cascoded_bias

* The cascodes' gate bias: a diode of one unit's cascode at the reference
* current, 0.15 V above VSS, so that the bottom devices' drains sit near
* 0.15 V at every corner
Ic vdd vc dc {iref}
Xcascode vc vc offset 0 sg13_lv_nmos w=3.19u l=1u ng=2
Voffset offset 0 0.15

.control
op
let output_current = -i(vout) * 1e6
let current_ratio = -i(vout) / @iref[dc]
print output_current current_ratio
.endc

.end
