+ w=1u
* A continuation line that continues nothing, a test case
.subckt csa AIN AOUT VDD VREF VSS IBIAS
.ends csa
