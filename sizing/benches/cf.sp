* Sizing bench: Cf with AOUT driven and AIN held at its operating point
@HEADER@
@CORE@
.param ibias=@IBIAS@
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Ibias vdd ibias {ibias}
@XCORE@
Vain ain 0 @AIN@
Vaout aout 0 dc @AOUT@ ac 1
@NODESET@
@HOLDS@
.control
op
@STATE@
ac lin 1 1meg 1meg
let cf = imag(i(vain)) / (2 * pi * 1e6)
print cf
.endc
.end
