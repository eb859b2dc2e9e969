* Ideal preamplifier core with a signal feedback and an integrating servo, for the cross-checks of the settling benches
.subckt csa_core AIN AOUT VDD VREF VSS IBIAS G1
* IBIAS, VDD and VREF each return through a resistor
Rbias IBIAS VSS 10k noisy=0
Rvdd VDD VSS 1meg noisy=0
Rvref VREF VSS 2meg noisy=0
* N2 and N1 exist for the benches' checks
Rn2 n2 VSS 1meg noisy=0
Rn1 n1 VSS 1meg noisy=0
* Gain -@GAIN@ from the gate with one pole at @POLE@ rad/s
Ein x1 VSS VREF G1 @GAIN@
Rp x1 x2 1k noisy=0
Cp x2 VSS {1 / (1k * @POLE@)}
Eout x3 VSS x2 VSS 1
Rout x3 AOUT 1 noisy=0
* The feedback capacitor and the gate's capacitance to VREF
Cf AIN AOUT 0.2p
Cg G1 VREF 0.5p
* Signal feedback of @FEEDBACK@ S from AOUT's deviation from its 0.62 V rest
Vrest rest VSS 0.62
Gf VSS AIN AOUT rest @FEEDBACK@
* Servo: @SERVO@ S from AOUT's deviation into 1 nF, then @SERVO@ S from the
* capacitor into AIN. Rs keeps the node defined at DC when the servo is off,
* and its pole at 1e-6 rad/s leaves the integrator ideal.
Gsense VSS hold AOUT rest @SERVO@
Chold hold VSS 1n
Rs hold VSS 1e15 noisy=0
Gservo VSS AIN hold VSS @SERVO@
.ends csa_core
