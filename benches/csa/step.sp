* Step bench: input-referred disturbance of a 50 mV step on VDD with a 1 ns edge
.include ../../blocks/csa/csa.spice
* The DC feedback runs at pA, so the solver's conductance to ground must be far below 1 pS
.option gmin=1e-14
.param cd=5p cl=0.5p leak=0

* Preamplifier as its ports ask, IBIAS drawn from VDD, VREF held
Vdd vdd 0 dc {vdd} pwl(0 {vdd} 1u {vdd} 1.001u {vdd + 0.05})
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
let span = 20u
let step = 1n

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

* The largest excursion of AOUT after the step, referred to the input
tran $&step $&span 0 $&step
meas tran base find v(aout) at=0.99u
let excursion = abs(v(aout) - base)
meas tran largest max excursion from=1u to=$&span
let disturbance = largest / ac1.charge_gain * 1e15
print disturbance
.endc
.end
