* A subcircuit that calls itself through another, a test case
.subckt first A B
Xs A B second
.ends first

.subckt second A B
Xf A B first
.ends second

.subckt csa AIN AOUT VDD VREF VSS IBIAS
X1 AIN AOUT first
.ends csa
