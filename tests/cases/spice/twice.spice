* The subcircuit csa defined twice, a test case
.subckt csa AIN AOUT VDD VREF VSS IBIAS
.ends csa
.subckt CSA AIN AOUT VDD VREF VSS IBIAS
.ends CSA
