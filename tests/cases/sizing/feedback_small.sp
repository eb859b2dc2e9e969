* Feedback netlist case: one of each device the sizing script reads
.subckt small AIN AOUT VDD VSS VLF VHF
* pair
XMA dm AOUT tail VSS sg13_lv_nmos w=2u l=2u ng=1
XRR VDD vr VSS rhigh w=1u l=400u
XC VDD dm cap_cmim w=10u l=10u
.ends small
