* Settle bench: undershoot of the 4 fC step's tail and the step's efficiency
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

* 4 fC in 1 ns, 100 ns after the start
Iq 0 ain dc 0 pulse(0 4u 100n 0.1n 0.1n 0.9n 1)

* Cf at 1 MHz: AIN held and AOUT driven through capacitors that are AC
* shorts, open in DC, and shrunk to nothing before the transients
Chold ain hold 1u
Vhold hold 0 dc 0
Cdrive aout drive 1u
Vdrive drive 0 dc 0 ac 1

.control
* The tail's extreme lies about 16 ms after the step at ss_hot with +1 nA
* at the long form's 2.5 us step, and the tail's figures move with the step
* (finer or coarser, the design review's DR20), so the short form keeps that
* step over 30 ms
* Counts of the short form
let span = 30m
let points = 12000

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
ac lin 1 1meg 1meg
let cf = imag(i(vhold)) / (2 * pi * 1e6)
alter chold c = 1e-21
alter cdrive c = 1e-21

* The step as the pulse bench takes it
tran 0.5n 1.1u 0 0.5n
meas tran base find v(aout) at=99n
meas tran lowest min v(aout) from=100n to=1.1u
meas tran lowest_at min_at v(aout) from=100n to=1.1u
let amplitude = base - lowest
let efficiency = amplitude / (4e-15 / ac1.cf) * 100

* The tail over the span, at a fixed count of points
let longest = span / points
tran $&longest $&span 0 $&longest
let base = tran1.base
let amplitude = tran1.amplitude
let decayed = base - amplitude / exp(1)
meas tran decay_at when v(aout)=$&decayed rise=1 from=$&tran1.lowest_at
let tau_us = (decay_at - tran1.lowest_at) * 1e6
let span_over_tau = span / (decay_at - tran1.lowest_at)
meas tran highest max v(aout) from=$&tran1.lowest_at to=$&span
meas tran highest_at max_at v(aout) from=$&tran1.lowest_at to=$&span
let undershoot = (highest - base) / amplitude * 100
if undershoot < 0
  let undershoot = 0
end
let extreme_at = highest_at / span
let step_efficiency = tran1.efficiency
print step_efficiency tau_us span_over_tau undershoot extreme_at
.endc
.end
