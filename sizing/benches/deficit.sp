* Sizing bench: 4 fC pulse, the ballistic deficit against the tail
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
tran 0.1n 6.2u 0 0.5n

* Take the step's peak
* The search runs up to the first fit point, past the pulse bench's 1.1 us,
* to find the peak of a slower rise too.
meas tran base find v(aout) at=99n
meas tran lowest min v(aout) from=100n to=2.1u
let amplitude = base - lowest

* Fit the tail at 2 and 6 us after the pulse, back to the pulse
* The fit goes back to the pulse's centre of charge at 100.55 ns, not to
* its start, which would add 0.0007 % to a deficit of 0.4 %.
meas tran early find v(aout) at=2.1u
meas tran late find v(aout) at=6.1u
let early_step = base - early
let late_step = base - late
let extrapolated = early_step * (early_step / late_step) ^ ((2.1e-6 - 100.55e-9) / 4e-6)
let deficit = 100 * (1 - amplitude / extrapolated)
print amplitude extrapolated deficit
.endc
.end
