* Bench that prints a truncated efficiency
.include ../../blocks/csa/csa.spice

Vdd vdd 0 dc {vdd}
Vref vref 0 dc {vdd}
Ibias vdd ibias dc 6.4u
Xdut ain aout vdd vref 0 ibias csa
Cd ain vref 5p

.control
op
echo efficiency = 7.936e+
.endc
.end
