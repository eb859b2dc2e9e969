* Sizing bench: supplies ramped from zero, AOUT's settling to its rest
@HEADER@
@CORE@
.param cd=5p cl=0.5p ibias=@IBIAS@ leak=@LEAK@
@XCORE@

* Ramp the supplies and bias
* The op takes each source's DC value, the full supply. The bias current
* ramps with VDD, so that it never drives IBIAS above an unpowered supply.
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vref vref 0 dc {vdd} pwl(0 0 10u {vdd})
Ibias vdd ibias dc {ibias} pwl(0 0 10u {ibias})

* Detector, load and leakage
Cd ain vref {cd}
Cl aout 0 {cl}
Cw xcore.n2 0 30f
Ileak 0 ain dc {leak}
@NODESET@
.control
op
@STATE@
let rest = v(aout)

* Start from zero
* Gear integration with a tighter relative tolerance, at the default
* abstol. Before the start-up timer, the trapezoidal rule and Gear at the
* default tolerances stalled on N2 while the integrators slewed on
* leakage alone. With the timer, an abstol of 1e-14 or 1e-13 stopped two
* of the thirty mismatch samples at tt within 50 us (timestep too small
* on N2), other samples at each; at the default all thirty and the
* thirteen corners and crossings ran, and their ends moved by less than
* 0.07 mV from those at 1e-13
option method=gear reltol=1e-4
* uic skips the transient's own operating point, so every node and
* capacitor starts at 0 V with the supplies.
set span = @SPAN@
let longest = $span / 4000
tran $&longest $span 0 $&longest uic
let rest = op1.rest
let distance = abs(v(aout) - rest)
let final = v(aout)[length(v(aout)) - 1] - rest
let settled_at = $span
if abs(final) <= 0.005
  meas tran entered when distance=0.005 cross=last
  let settled_at = entered
end
print rest settled_at final

* Where AOUT ends, and since when it stays within 5 mV of that, for a core
* whose own operating point Newton may not find
let ending = v(aout)[length(v(aout)) - 1]
let spread = abs(v(aout) - ending)
let held_at = 0
meas tran widest max spread
if widest > 0.005
  meas tran held when spread=0.005 cross=last
  let held_at = held
end
print ending held_at
@LAST@
.endc
.end
