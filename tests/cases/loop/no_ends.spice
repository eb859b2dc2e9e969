* Cells whose subcircuit is cut off
.subckt csa AIN AOUT VDD VREF VSS IBIAS
XM1 n2 AIN VREF VREF sg13_lv_pmos w=10u l=0.5u ng=1
