* Ideal amplifier of gain 100 with Cf 0.2 pF and 0.05 pF more
.subckt csa AIN AOUT VDD VREF VSS IBIAS

* Amplifier
Eamp x VREF AIN VREF -100
* Rout lets the Cf measurement drive AOUT through its 1 uF
Rout x AOUT 10k

* Feedback, with a DC path of 1e15 Ohm
Cf AIN AOUT 0.2p
Rf AIN AOUT 1e15
Cextra AIN AOUT 0.05p

* The working point's current into VREF, which every bench asks for
Iworking VREF VSS dc 65u

* Bias pin
Rbias IBIAS VSS 10k
.ends csa
