* Sizing bench: supply rejection, 10 kHz to 1 MHz
@HEADER@
@CORE@
.param cd=5p cl=0.5p ibias=@IBIAS@
@XCORE@
@FIXTURE@
Ctest tp ain 0.1p
Vtp tp 0 dc 0 ac 0
@NODESET@
.control
op
@STATE@
alter vtp acmag=1
ac dec 10 10k 1meg
let signal = mag(v(aout))
alter vtp acmag=0
alter vdd acmag=1
ac dec 10 10k 1meg
let ratio = db(ac1.signal / mag(v(aout)))
meas ac rejection min ratio
print rejection
.endc
.end
