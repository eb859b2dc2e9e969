* Nested subcircuits, a test case: csa holds a pair, which holds a leg
.param w1=2u

.subckt leg D G S
* one transistor and a resistor to ground
XM1 D G mid S sg13_lv_nmos w={w1} l=1u ng=1
R1 mid 0 1k
.ends leg

.subckt pair IN OUT VSS
Xa IN out_a VSS leg
Xb in out_b vss leg
C1 out_a OUT 1p
.ends pair

.subckt csa AIN AOUT VDD VREF VSS IBIAS
Xp AIN AOUT VSS pair
XM2 AOUT IBIAS VSS VSS sg13_lv_nmos w=1u l=1u ng=1
.ends csa
