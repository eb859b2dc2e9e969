* Sizing bench: white noise on VREF that adds 100 e-
@HEADER@
@CORE@
.param cd=5p cl=0.5p ibias=@IBIAS@
@XCORE@
@FIXTURE@
* A 1 Ohm resistor in the VREF feed stands for white noise on VREF
Rnoise vref_source vref 1
Iin 0 ain dc 0 ac 1
@NODESET@
.control
op
@STATE@
ac lin 1 159.155k 159.155k
let charge_gain = mag(v(aout)) * 2 * pi * 159.155e3
noise v(aout) iin dec 20 1 1g 1
setplot noise1
let w = 2 * pi * frequency
let weight = (w * 1u)^2 / (1 + (w * 1u)^2)^2
let area = integ(onoise_rnoise^2 * weight)
let density = sqrt(4 * 1.380649e-23 * (@TEMP@ + 273.15) * 1)
let signal = 100 * 1.602176634e-19 * ac1.charge_gain / exp(1)
let allowed = density * signal / sqrt(area[length(area) - 1]) * 1e9
print allowed
.endc
.end
