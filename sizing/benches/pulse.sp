* Sizing bench: 4 fC pulse, rise time and output step
@HEADER@
@CORE@
.param cd=5p cl=0.5p ibias=@IBIAS@ charge=4f
@XCORE@
@FIXTURE@
Iq 0 ain dc 0 pulse(0 {charge / 1n} 100n 0.1n 0.1n 0.9n 1)
@NODESET@
.control
op
@STATE@
tran 0.1n 1.1u 0 0.5n
meas tran base find v(aout) at=99n
meas tran lowest min v(aout) from=100n to=1.1u
let amplitude = base - lowest
let level10 = base - 0.1 * amplitude
let level90 = base - 0.9 * amplitude
meas tran t10 when v(aout)=$&level10 fall=1 from=100n
meas tran t90 when v(aout)=$&level90 fall=1 from=100n
let rise_time = (t90 - t10) * 1e9
print amplitude rise_time
.endc
.end
