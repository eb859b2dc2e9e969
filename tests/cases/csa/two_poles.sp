* Ideal integrator and two high-pass sections of 200 us and 50 us
.subckt csa AIN AOUT VDD VREF VSS IBIAS

* Integrator at an inner node
Eint int VREF AIN VREF -1e4
Cint AIN int 0.1p
Rint AIN int 1e15

* First section, 200 pF and 1 MOhm
Efirst first VREF int VREF 1
Cfirst first high1 200p
Rfirst high1 VREF 1meg

* Second section, 50 pF and 1 MOhm
Esecond second VREF high1 VREF 1
Csecond second high2 50p
Rsecond high2 VREF 1meg

* Output buffer
Eout out VREF high2 VREF 1
Rout out AOUT 10k

* Cf is held to 0.1 fF so that the charge AOUT's 40 mV step returns into
* AIN is 1e-3 of the 4 fC, which moves the poles by as much
Cf AIN AOUT 0.1f

* The working point's current into VREF, which every bench asks for
Iworking VREF VSS dc 65u

* Bias pin
Rbias IBIAS VSS 10k
.ends csa
