* Feedback netlist case: a device model that the sizing script does not know
.subckt unknown AIN AOUT VDD VSS VLF VHF
XD a b dantenna l=1u w=1u
.ends unknown
