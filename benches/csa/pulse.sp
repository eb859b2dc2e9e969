* Pulse bench: efficiency, rise time and supply current of the preamplifier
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
* shorts, open in DC, and shrunk to nothing before the transient
Chold ain hold 1u
Vhold hold 0 dc 0
Cdrive aout drive 1u
Vdrive drive 0 dc 0 ac 1

.control
* Counts of the short form
let step = 0.5n
let span = 1.1u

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
let supply_current = -(i(vdd) + i(vref)) * 1e6
print supply_current

* Cf from the current into the held AIN
ac lin 1 1meg 1meg
let cf = imag(i(vhold)) / (2 * pi * 1e6)
let cf_ff = cf * 1e15
print cf_ff
alter chold c = 1e-21
alter cdrive c = 1e-21

* Output step and its 10-90 % rise time
tran $&step $&span 0 $&step
meas tran base find v(aout) at=99n
meas tran lowest min v(aout) from=100n to=$&span
let amplitude = base - lowest
let level10 = base - 0.1 * amplitude
let level90 = base - 0.9 * amplitude
meas tran t10 when v(aout)=$&level10 fall=1 from=100n
meas tran t90 when v(aout)=$&level90 fall=1 from=100n
let rise_time = (t90 - t10) * 1e9
let efficiency = amplitude / (4e-15 / ac1.cf) * 100
print rise_time efficiency
.endc
.end
