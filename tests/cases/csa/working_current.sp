* Ideal amplifier of gain 100 that draws the test's current into VREF
.subckt csa AIN AOUT VDD VREF VSS IBIAS

* Amplifier
Eamp x VREF AIN VREF -100
Rout x AOUT 10k

* Feedback, with a DC path of 1e15 Ohm
Cf AIN AOUT 0.2p
Rf AIN AOUT 1e15

* Current into VREF, from the test's .param working
Iworking VREF VSS dc {working}

* Bias pin
Rbias IBIAS VSS 10k
.ends csa
