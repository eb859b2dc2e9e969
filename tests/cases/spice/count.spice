* An instance with a node fewer than its subcircuit's ports, a test case
.subckt half A B C
XM1 A B C C sg13_lv_nmos w=1u l=1u ng=1
.ends half

.subckt csa AIN AOUT VDD VREF VSS IBIAS
Xh AIN AOUT half
.ends csa
