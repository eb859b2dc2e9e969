* Feedback netlist case: a width that is not a number
.subckt garbled AIN AOUT VDD VSS VLF VHF
XMA dm AOUT tail VSS sg13_lv_nmos w=twou l=2u ng=1
.ends garbled
