* Noise bench: ENC of the preamplifier through an ideal CR-RC of 1 us peaking
.include ../../blocks/csa/csa.spice
* The DC feedback runs at pA, so the solver's conductance to ground must be far below 1 pS
.option gmin=1e-14
.param cd=5p cl=0.5p leak=0

* Preamplifier as its ports ask, IBIAS drawn from VDD
Vdd vdd 0 dc {vdd}
Vref vref 0 dc {vdd}
Ibias vdd ibias dc 6.4u
Xdut ain aout vdd vref 0 ibias csa
Cd ain vref {cd}
Cl aout 0 {cl}
Ileak 0 ain dc {leak}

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
* Charge gain at the shaper's centre, 1 / (2 pi tau), in V per C
ac lin 1 159.155k 159.155k
let charge_gain = mag(v(aout)) * 2 * pi * 159.155e3
let charge_gain_mv_fc = charge_gain * 1e-12
print charge_gain_mv_fc

* Output noise weighted by the CR-RC and referred to the input
noise v(aout) iin dec $&points 1 1g
setplot noise1
let w = 2 * pi * frequency
let weight = (w * 1u)^2 / (1 + (w * 1u)^2)^2
let area = integ(onoise_spectrum^2 * weight)
let sigma = sqrt(area[length(area) - 1])
let enc = sigma * exp(1) / (1.602176634e-19 * ac1.charge_gain)
print enc
.endc
.end
