* A schematic with two transistors that no lookup can tell apart, a test case
.subckt csa AIN AOUT VDD VREF VSS IBIAS
XA n1 vb VSS VSS sg13_lv_nmos w=10u l=2u ng=1
XB VSS vb n1 VSS sg13_lv_nmos w=5u l=2u ng=1
.ends csa
