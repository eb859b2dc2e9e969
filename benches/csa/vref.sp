* VREF bench: gain from VREF to AOUT as input charge, and the allowed white noise on VREF
.include ../../blocks/csa/csa.spice
* The DC feedback runs at pA, so the solver's conductance to ground must be far below 1 pS
.option gmin=1e-14
.param cd=5p cl=0.5p leak=0 to_vss=0

* Preamplifier as its ports ask, IBIAS drawn from VDD
Vdd vdd 0 dc {vdd}
Vref vref 0 dc {vdd} ac 0
Ibias vdd ibias dc 6.4u
Xdut ain aout vdd vref 0 ibias csa
Cl aout 0 {cl}
Ileak 0 ain dc {leak}

* The detector returned to VREF, or to VSS where to_vss is 1
Cd ain vref {cd * (1 - to_vss) + 1e-21}
Cd_vss ain 0 {cd * to_vss + 1e-21}

* AC test charge into AIN
Iin 0 ain dc 0 ac 1

.control
* Counts of the short form
let points = 10

op
* Stop unless this is the working point. Over the seven corners and 30
* samples it draws 64.5 uA (tt, sample 25) to 70.4 uA into VREF, where a
* bias-off state or the snapshot of a failed Newton solve draws a few uA at
* most (signoff run signoff/csa.toml at c118425). The bound is half the least
let vref_current = 0
let vref_current = -i(vref) * 1e6
if not (vref_current >= 32)
  echo "Error: operating point refused, $&vref_current uA into VREF, under the working point's bound of 32 uA"
  quit 1
end
* Charge gain at the shaper's centre, in V per C
ac lin 1 159.155k 159.155k
let charge_gain = mag(v(aout)) * 2 * pi * 159.155e3

* Gain from VREF to AOUT at the same frequency
alter iin acmag=0
alter vref acmag=1
ac lin 1 159.155k 159.155k
let vref_gain = mag(v(aout))
let charge_per_volt = vref_gain / ac1.charge_gain * 1e15
print vref_gain charge_per_volt

* White noise on VREF that adds 100 e- through the CR-RC
ac dec $&points 1 1g
let w = 2 * pi * real(frequency)
let weight = (w * 1u)^2 / (1 + (w * 1u)^2)^2
let area = integ(mag(v(aout))^2 * weight)
let signal = 100 * 1.602176634e-19 * ac1.charge_gain / exp(1)
let allowed_noise = signal / sqrt(area[length(area) - 1]) * 1e9
print allowed_noise
.endc
.end
