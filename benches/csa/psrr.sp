* Supply rejection bench: gain from a 0.1 pF test input over gain from VDD, 10 kHz to 1 MHz
.include ../../blocks/csa/csa.spice
* The DC feedback runs at pA, so the solver's conductance to ground must be far below 1 pS
.option gmin=1e-14
.param cd=5p cl=0.5p leak=0

* Preamplifier as its ports ask, IBIAS drawn from VDD, VREF held
Vdd vdd 0 dc {vdd} ac 0
Vref vref 0 dc {vdd}
Ibias vdd ibias dc 6.4u
Xdut ain aout vdd vref 0 ibias csa
Cd ain vref {cd}
Cl aout 0 {cl}
Ileak 0 ain dc {leak}

* Test input
Ctest tp ain 0.1p
Vtp tp 0 dc 0 ac 0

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
alter vtp acmag=1
ac dec $&points 10k 1meg
let signal = mag(v(aout))
alter vtp acmag=0
alter vdd acmag=1
ac dec $&points 10k 1meg
let ratio = db(ac1.signal / mag(v(aout)))
meas ac rejection min ratio
print rejection
.endc
.end
