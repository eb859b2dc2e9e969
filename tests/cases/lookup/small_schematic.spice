* Two transistors of a schematic, a test case
.param m1_w=20u m1_ng=2
.subckt csa AIN AOUT VDD VREF VSS IBIAS
XM1 n2 AIN VREF VREF sg13_lv_pmos w={m1_w} l=0.5u ng={m1_ng}
XM2 n2 vb VSS VSS sg13_lv_nmos w=10u l=2u ng=1
.ends csa
