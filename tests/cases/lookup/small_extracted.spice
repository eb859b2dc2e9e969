* The two transistors of small_schematic.spice as single fingers on wire pieces, with a dummy and a device of no schematic transistor, a test case
.subckt csa AIN AOUT VDD VREF VSS IBIAS
X0 n2__1 AIN__1 VREF__1 VREF__2 sg13_lv_pmos w=10u l=0.5u
X1 VREF__3 AIN__2 n2__2 VREF__4 sg13_lv_pmos w=10u l=0.5u
X2 VREF__5 VREF__6 n2__3 VREF__7 sg13_lv_pmos w=10u l=0.5u
X3 n2__4 vb__1 VSS__1 VSS__2 sg13_lv_nmos w=10u l=2u
X4 AOUT__1 vb__2 VSS__3 VSS__4 sg13_lv_nmos w=1u l=2u
Rw0 n2 n2__1 5.2
Rw1 n2 n2__2 3.1
Rw2 n2__2 n2__3 40.5
Rw3 n2 n2__4 7.7
Rw4 AIN AIN__1 0.9
Rw5 AIN__1 AIN__2 12.4
Rw6 VREF VREF__1 1.1
Rw7 VREF VREF__2 2.2
Rw8 VREF VREF__3 3.3
Rw9 VREF VREF__4 4.4
Rw10 VREF VREF__5 5.5
Rw11 VREF VREF__6 6.6
Rw12 VREF VREF__7 7.7
Rw13 vb vb__1 2.5
Rw14 vb vb__2 2.5
Rw15 VSS VSS__1 0.5
Rw16 VSS VSS__2 0.5
Rw17 VSS VSS__3 0.5
Rw18 VSS VSS__4 0.5
Rw19 AOUT AOUT__1 1.5
Cw0 AIN__1 AIN__2 0.1f
Cw1 n2__1 VSS 0.3f
.ends csa
