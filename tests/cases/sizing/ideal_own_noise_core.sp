* Ideal preamplifier core with one kit resistor from AIN to VREF as its feedback device, for the cross-check of the feedback's own noise
.subckt csa_core AIN AOUT VDD VREF VSS IBIAS G1
* IBIAS, VDD and VREF each return through a resistor: 6.4 + 1.2 + 0.6 uA at 1.2 V
Rbias IBIAS VSS 10k noisy=0
Rvdd VDD VSS 1meg noisy=0
Rvref VREF VSS 2meg noisy=0
* N2 and N1 exist for the benches' checks
Rn2 n2 VSS 1meg noisy=0
Rn1 n1 VSS 1meg noisy=0
* Gain -1000 from the gate, with poles at 2 Mrad/s and at @SECOND_POLE@ rad/s
Ein x1 VSS VREF G1 1000
Evdd x2 x1 hp VSS 1
Rp1 x2 x3 1k noisy=0
Cp1 x3 VSS 0.5n
Ebuf x4 VSS x3 VSS 1
Rp2 x4 x5 1k noisy=0
Cp2 x5 VSS {1 / (1k * @SECOND_POLE@)}
Eout x6 VSS x5 VSS 1
Rout x6 AOUT 1 noisy=0
* VDD above 160 Hz adds to the output of the first stage, so 1e-3 of VDD is
* referred to the input
Chp VDD hp 1n
Rhp hp VSS 1meg noisy=0
* The feedback capacitor, the gate's capacitance to VREF, and 100 MOhm of
* input resistor to its own rest
Cf AIN AOUT 0.2p
Cg G1 VREF 0.5p
Rin AIN rin 100meg
Vrin rin VSS {vdd - 0.62 / 1000}
* The feedback device, an rhigh of 0.5 um by 50 um, and an equal rhigh
* that is not of the feedback. The noise currents of both flow into Cf, as
* Rin's does.
XRF AIN VREF VSS rhigh w=0.5e-6 l=50e-6
XRN AIN VREF VSS rhigh w=0.5e-6 l=50e-6
.ends csa_core
