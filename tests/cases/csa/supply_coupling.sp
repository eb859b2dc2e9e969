* Ideal charge amplifier with 5 fF from VDD to AIN
.subckt csa AIN AOUT VDD VREF VSS IBIAS

* Amplifier and feedback
Eamp AOUT VREF AIN VREF -1e5
Cf AIN AOUT 0.2p
Rf AIN AOUT 1e15

* Coupling from the supply
Cc VDD AIN 5f

* The working point's current into VREF, which every bench asks for
Iworking VREF VSS dc 65u

* Bias pin
Rbias IBIAS VSS 10k
.ends csa
