* Ideal two-pole amplifier, poles at 10 kHz and 2 MHz, DC gain 2600, with Cf 0.2 pF
.subckt csa AIN AOUT VDD VREF VSS IBIAS

* First stage, gain 52 and a pole at 10 kHz
G1 0 n1 AIN VREF 1m
R1 n1 0 52k
C1 n1 0 306.06p

* Second stage, inverting, gain 50 and a pole at 2 MHz
G2 n2 0 n1 0 1m
R2 n2 0 50k
C2 n2 0 1.5915p
Eout AOUT 0 n2 0 1

* The working point's current into VREF, which every bench asks for
Iworking VREF 0 dc 65u

* Feedback, and a DC path for the operating point
Cf AIN AOUT 0.2p
Rdc AIN AOUT 1e12
Rbias IBIAS 0 10k
.ends
