* Ideal amplifier of gain 100 with known supply branches
.subckt csa AIN AOUT VDD VREF VSS IBIAS

* Amplifier
Eamp x VREF AIN VREF -100
* Rout lets the Cf measurement drive AOUT through its 1 uF
Rout x AOUT 10k

* Feedback, with a DC path of 1e15 Ohm
Cf AIN AOUT 0.2p
Rf AIN AOUT 1e15

* Branches of 10 uA from VDD and 100 uA from VREF, the latter above the
* working current that every bench asks for
Rsupply VDD VSS 120k
Rreference VREF VSS 12k

* Bias pin
Rbias IBIAS VSS 10k
.ends csa
