* Sizing bench: loop gain by double injection at the gate of M1
@HEADER@
@CORE@
.param cd=@CD@ cl=@CL@ ibias=@IBIAS@
@XCORE@
Vprobe gate ain dc 0 ac 0
Iprobe 0 ain dc 0 ac 0
@FIXTURE@
@NODESET@
.control
op
@STATE@
alter vprobe acmag=1
ac dec 20 100 10g
let tv = -v(ain) / v(gate)
let av = -v(aout) / v(gate)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 100 10g
let ti = (1 + i(vprobe)) / (-i(vprobe))
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tm = mag(t)
let tp = 180 / pi * cph(t)
meas ac crossover when tm=1 fall=last
meas ac phase find tp at=crossover
let phase_margin = 180 + phase
let gain = mag(ac1.av[0])
print phase_margin crossover gain
.endc
.end
