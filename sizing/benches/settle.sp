* Sizing bench: 4 fC pulse, the tail's undershoot and its settling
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

* Measure the step as the pulse bench does
tran 0.1n 1.1u 0 0.5n
meas tran base find v(aout) at=99n
meas tran lowest min v(aout) from=100n to=1.1u
meas tran lowest_at min_at v(aout) from=100n to=1.1u
let amplitude = base - lowest

* Follow the tail over the span
* A maximum step of a 4000th of the span keeps the run at a fixed count of
* points. This run still collects the pulse's charge to 0.01 %, because the
* pulse's corners are breakpoints, but its coarse peak is 0.15 % too deep.
* The step is therefore taken from the fine run above.
set span = @SPAN@
let longest = $span / 4000
tran $&longest $span 0 $&longest
meas tran highest max v(aout) from=$&tran1.lowest_at to=$span
meas tran highest_at max_at v(aout) from=$&tran1.lowest_at to=$span
let base = tran1.base
let amplitude = tran1.amplitude
let undershoot = (highest - base) / amplitude * 100
if undershoot < 0
  let undershoot = 0
end
let excursion_at = highest_at / $span
let final = v(aout)[length(v(aout)) - 1] - base
print base amplitude undershoot excursion_at final
.endc
.end
