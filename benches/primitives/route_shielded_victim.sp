* route_shielded_victim characterisation

* The signal driven at 1 MHz, the victim and the shield held, for the
* shielded route and for the same victim beside the bare signal
Vdd vdd 0 {vdd}
Vsig sig 0 dc 0 ac 1
Vshield shield 0 dc 0
Vvictim victim 0 dc 0
Xshielded sig shield victim route_shielded_victim
Vsig_bare sig_bare 0 dc 0 ac 1
Vvictim_bare victim_bare 0 dc 0
Xbare sig_bare victim_bare route_bare_victim

.control
ac lin 1 1meg 1meg
let shielded_ff = abs(imag(i(vvictim))) / (2 * pi * 1e6) * 1e15
let bare_ff = abs(imag(i(vvictim_bare))) / (2 * pi * 1e6) * 1e15
let coupling_ratio = shielded_ff / bare_ff
print shielded_ff bare_ff coupling_ratio
.endc

.end
