* A subcircuit whose two ports the instance joins to one net, a test case
.subckt diode A B
XD A A B B sg13_lv_nmos w=1u l=1u ng=1
XC A inner cap_cmim w=5u l=5u
XR inner B A rhigh w=0.5u l=10u
.ends diode

.subckt csa AIN AOUT VDD VREF VSS IBIAS
Xd IBIAS IBIAS diode
.ends csa
