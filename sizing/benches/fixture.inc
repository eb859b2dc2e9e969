* Supplies, bias, the detector and load, leakage into AIN, and 30 fF at N2
.param leak=@LEAK@
Vdd vdd 0 dc {vdd} ac 0
Vref @VREF_SOURCE@ 0 dc {vdd} ac 0
Ibias vdd ibias {ibias}
Cd ain @DETECTOR_RETURN@ {cd}
Cl aout 0 {cl}
Cw xcore.n2 0 30f
Ileak 0 ain dc {leak}
