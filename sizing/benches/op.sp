* Sizing bench: the operating point that the other benches start from
@HEADER@
@CORE@
.param rest=@REST@ ibias=@IBIAS@
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Ibias vdd ibias {ibias}
@XCORE@
Cw xcore.n2 0 30f
* AIN is driven here. The open loop leaves AOUT within tens of mV of the
* rest point, which is near enough for the other benches' node voltages.
Vain ain 0 0.8
.control
* Coarse and fine sweeps, then the operating point at the crossing
dc vain 0.2 1.3 1m
meas dc coarse when v(aout)=@REST@ fall=last
let low = coarse - 1m
let high = coarse + 1m
dc vain $&low $&high 2u
meas dc fine when v(aout)=@REST@ fall=last
alter vain dc = $&fine
op
set width=1000
print all
let aout_dc = v(aout)
let ain_dc = dc2.fine
print aout_dc ain_dc
.endc
.end
