* Cells with two input fingers
.subckt csa AIN AOUT VDD VREF VSS IBIAS
XM1a n2 AIN VREF VREF sg13_lv_pmos w=10u l=0.5u ng=1
XM1b n2 AIN VREF VREF sg13_lv_pmos w=10u l=0.5u ng=1
XM2 n2 vb VSS VSS sg13_lv_nmos w=10u l=2u ng=1
XF1 AIN vg AOUT VSS sg13_lv_nmos w=0.15u l=20u ng=1
.ends
