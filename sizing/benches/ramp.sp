* Sizing bench: the supplies and bias ramped from zero over the span, and every node's last point
@HEADER@
@CORE@
.param cd=5p cl=0.5p ibias=@IBIAS@ leak=@LEAK@
@XCORE@

* Ramp the supplies and bias together, so that the bias current never
* drives IBIAS above an unpowered supply
Vdd vdd 0 dc {vdd} pwl(0 0 @SPAN@ {vdd})
Vref vref 0 dc {vdd} pwl(0 0 @SPAN@ {vdd})
Ibias vdd ibias dc {ibias} pwl(0 0 @SPAN@ {ibias})

* Detector, load and leakage
Cd ain vref {cd}
Cl aout 0 {cl}
Cw xcore.n2 0 30f
Ileak 0 ain dc {leak}
.control
* Gear integration with a tighter relative tolerance. The start-up bench's
* abstol of 1e-15 stopped the 10 ms ramp at ss -20 C and 1.32 V within
* 8 us (timestep too small on N2); at the default abstol every ramp of the
* study ran, and the last AOUT of every other ramp moved by less than 1 mV
option method=gear reltol=1e-4
* uic skips the transient's own operating point, so every node and
* capacitor starts at 0 V with the supplies
set span = @SPAN@
let longest = $span / 4000
tran $&longest $span 0 $&longest uic
@LAST@
.endc
.end
