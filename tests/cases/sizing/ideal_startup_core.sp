* Ideal preamplifier core whose AOUT follows VREF through an RC, for the cross-check of the start-up bench
.subckt csa_core AIN AOUT VDD VREF VSS IBIAS G1
* IBIAS and VDD each return through a resistor, and AIN through 1 MOhm
Rbias IBIAS VSS 10k noisy=0
Rvdd VDD VSS 1meg noisy=0
Rin AIN VSS 1meg noisy=0
* N2 and N1 exist for the benches' checks
Rn2 n2 VSS 1meg noisy=0
Rn1 n1 VSS 1meg noisy=0
* AOUT settles to VREF through 100 kOhm and 1 nF
Rrc VREF AOUT 100k noisy=0
Crc AOUT VSS 1n
.ends csa_core
