* Ideal integrator and one pole of 20 ns
.subckt csa AIN AOUT VDD VREF VSS IBIAS

* Integrator at an inner node
Eint int VREF AIN VREF -1e4
Cint AIN int 0.1p
Rint AIN int 1e15

* Buffer into 10 kOhm and 1.5 pF, 20 ns with the bench's 0.5 pF at AOUT
Ebuffer buffer VREF int VREF 1
Rpole buffer AOUT 10k
Cpole AOUT VSS 1.5p

* Cf is held to 0.1 fF so that the charge AOUT's 40 mV step returns into
* AIN is 1e-3 of the 4 fC, which moves the time constant by as much
Cf AIN AOUT 0.1f

* The working point's current into VREF, which every bench asks for
Iworking VREF VSS dc 65u

* Bias pin
Rbias IBIAS VSS 10k
.ends csa
