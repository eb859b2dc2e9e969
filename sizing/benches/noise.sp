* Sizing bench: operating point, supply current, saturation margins and ENC through an ideal CR-RC of 1 us
@HEADER@
@CORE@
.param cd=5p cl=0.5p ibias=@IBIAS@
@XCORE@
@FIXTURE@
Iin 0 ain dc 0 ac 1
@NODESET@
.control
op
@STATE@
let supply_current = -(i(vdd) + i(vref)) * 1e6
print supply_current
* Charge gain at the shaper's centre, 1 / (2 pi tau)
ac lin 1 159.155k 159.155k
let charge_gain = mag(v(aout)) * 2 * pi * 159.155e3
print charge_gain
noise v(aout) iin dec 20 1 1g@SUMMARY@
setplot noise1
let w = 2 * pi * frequency
let weight = (w * 1u)^2 / (1 + (w * 1u)^2)^2
let area = integ(onoise_spectrum^2 * weight)
let sigma = sqrt(area[length(area) - 1])
let enc = sigma * exp(1) / (1.602176634e-19 * ac1.charge_gain)
print enc
@OWN@
.endc
.end
