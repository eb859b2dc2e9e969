* A flat extracted netlist with wire pieces, parameters and continuation lines, a test case
.param ignored=1
.subckt csa AIN AOUT VDD VREF VSS IBIAS
X0 n2__1 AIN__2 VREF VREF sg13_lv_pmos w=10u l=0.5u ng=1
X1 n2__2 AIN VREF VREF
+ sg13_lv_pmos w=10u
+ l=0.5u ng=1
R0 AIN__2 AIN 1.5
C0 AIN__2 VSS 0.2f
R1 n2__1 n2__2 0.8
.ends
