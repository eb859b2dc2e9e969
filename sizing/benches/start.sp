* Sizing bench: the operating point that ngspice finds from one start
@HEADER@
@CORE@
.param cd=5p cl=0.5p ibias=@IBIAS@
@XCORE@
@FIXTURE@
@NODESET@
.control
op
let start_aout = v(aout)
let start_supply = -(i(vdd) + i(vref)) * 1e6
print start_aout start_supply
set width=1000
print all
.endc
.end
