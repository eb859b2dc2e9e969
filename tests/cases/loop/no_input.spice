* Cells with no device on AIN
.subckt csa AIN AOUT VDD VREF VSS IBIAS
XM2 n2 vb VSS VSS sg13_lv_nmos w=10u l=2u ng=1
.ends
