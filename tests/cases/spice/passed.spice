* An instance that passes a parameter to a subcircuit of the netlist, a test case
.subckt unit A B
XC A B cap_cmim w=5u l=5u
.ends unit

.subckt csa AIN AOUT VDD VREF VSS IBIAS
Xu AIN AOUT unit w=6u
.ends csa
