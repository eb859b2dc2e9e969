* An instance of a subcircuit that the netlist does not define, a test case
.subckt csa AIN AOUT VDD VREF VSS IBIAS
Xcore AIN AOUT VDD VREF VSS csa_core
.ends csa
