* Ideal charge amplifier with 100 MOhm from AIN to VREF
.subckt csa AIN AOUT VDD VREF VSS IBIAS

* Amplifier and feedback
Eamp AOUT VREF AIN VREF -1e5
Cf AIN AOUT 0.2p

* Input resistor, the only source of noise and the DC path
Rin AIN VREF 100meg

* The working point's current into VREF, which every bench asks for
Iworking VREF VSS dc 65u

* Bias pin
Rbias IBIAS VSS 10k noisy=0
.ends csa
