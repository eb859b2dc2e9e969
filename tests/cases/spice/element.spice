* A behavioural source, an element that flatten does not read, a test case
.subckt csa AIN AOUT VDD VREF VSS IBIAS
B1 AOUT 0 V = v(AIN) * 2
.ends csa
