* Ideal charge amplifier of gain 1e5 with Cf 0.2 pF, for the gain from VREF
.subckt csa AIN AOUT VDD VREF VSS IBIAS

* Amplifier and feedback
Eamp AOUT VREF AIN VREF -1e5
Cf AIN AOUT 0.2p
Rf AIN AOUT 1e15

* The working point's current into VREF, which every bench asks for
Iworking VREF VSS dc 65u

* Bias pin
Rbias IBIAS VSS 10k
.ends csa
