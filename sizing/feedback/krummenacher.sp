* DC feedback candidate: a Krummenacher feedback
.subckt krummenacher AIN AOUT VDD VSS VLF VHF
* rest reference
XRR1 VDD vr VSS rhigh w=1u l=400u
XRR2 vr ra VSS rhigh w=1u l=340u
XMRD ra ra VSS VSS sg13_lv_nmos w=2u l=1u ng=1

* tail from VLF, one long device
XMT1 tail VLF VSS VSS sg13_lv_nmos w=0.15u l=240u ng=1

* pair
XMA dm AOUT tail VSS sg13_lv_nmos w=2u l=2u ng=1
XMB AIN vr tail VSS sg13_lv_nmos w=2u l=2u ng=1

* low-passed mirror
XMPD dm dm VDD VDD sg13_lv_pmos w=0.5u l=10u ng=1
XMPO AIN dm VDD VDD sg13_lv_pmos w=0.5u l=10u ng=1
XCI VDD dm cap_cmim w=85.6u l=85.6u
.ends krummenacher
