* Ideal charge amplifier with 0.005 of VDD added at its output
.subckt csa AIN AOUT VDD VREF VSS IBIAS

* Amplifier and feedback
Eamp x VREF AIN VREF -1000
Cf AIN x 0.2p
Rf AIN x 1e15

* Supply share outside the loop
Esupply AOUT x VDD VSS 0.005

* The working point's current into VREF, which every bench asks for
Iworking VREF VSS dc 65u

* Bias pin
Rbias IBIAS VSS 10k
.ends csa
