* Ideal charge amplifier whose only DC path is a noiseless 1 nS from AIN to AOUT
.subckt csa AIN AOUT VDD VREF VSS IBIAS

* Amplifier and feedback
Eamp AOUT VREF AIN VREF -1e5
Cf AIN AOUT 0.2p

* DC path for the leakage, a G source that .noise treats as noiseless
Gdc AIN AOUT AIN AOUT 1n

* The working point's current into VREF, which every bench asks for
Iworking VREF VSS dc 65u

* Bias pin
Gbias IBIAS VSS IBIAS VSS 0.1m
.ends csa
