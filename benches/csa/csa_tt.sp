* Example bench: the preamplifier csa at tt, 27 C and 1.2 V
*
* Hand-written. It hooks the block up as its ports ask: VREF on a source
* of its own, never joined to VDD; the detector's 5 pF returned to VREF;
* IBIAS 6.4 uA into the pin, drawn from VDD; 0.5 pF of load at AOUT. It
* prints AOUT's rest point and the supply current of VDD and VREF from the
* operating point, then the output step for 4 fC into AIN and its 10-90 %
* rise time, each in its unit. Run it from a folder whose .spiceinit loads the kit's OSDI models,
* as `make csa-example` does.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
* The DC feedback runs at pA, so the solver's conductance to ground must be far below 1 pS
.option gmin=1e-14
* Leave out the listing of every node at the start of the transient
.option noinit
.include ../../blocks/csa/csa.spice

Xcsa ain aout vdd vref 0 ibias csa
Vdd vdd 0 dc 1.2
Vref vref 0 dc 1.2
Ibias vdd ibias dc 6.4u
Cd ain vref 5p
Cl aout 0 0.5p
* 4 fC in 1 ns, 100 ns after the start
Iq 0 ain dc 0 pulse(0 4u 100n 0.1n 0.1n 0.9n 1)

.control
op
let aout_rest = v(aout)
let supply_current = -(i(vdd) + i(vref)) * 1e6
echo "aout_rest = $&aout_rest V"
echo "supply_current = $&supply_current uA"
tran 0.1n 1.1u 0 0.5n
meas tran base_v find v(aout) at=99n
meas tran lowest_v min v(aout) from=100n to=1.1u
let step = (base_v - lowest_v) * 1e3
let level10 = base_v - 0.1 * (base_v - lowest_v)
let level90 = base_v - 0.9 * (base_v - lowest_v)
meas tran t10_s when v(aout)=$&level10 fall=1 from=100n
meas tran t90_s when v(aout)=$&level90 fall=1 from=100n
let rise_time = (t90_s - t10_s) * 1e9
echo "step = $&step mV"
echo "rise_time = $&rise_time ns"
.endc
.end
