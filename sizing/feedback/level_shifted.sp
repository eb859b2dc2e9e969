* DC feedback candidate: a level-shifted, replica-biased MOS resistor
.subckt level_shifted AIN AOUT VDD VSS VLF VHF
* rest reference
XRR1 VDD vr VSS rhigh w=1u l=400u
XRR2 vr ra VSS rhigh w=1u l=340u
XMRD ra ra VSS VSS sg13_lv_nmos w=2u l=1u ng=1

* nMOS followers of vr and AOUT
XMNQ VDD vr q VSS sg13_lv_nmos w=2u l=1u ng=1
XMSQ q VLF VSS VSS sg13_lv_nmos w=0.84u l=2u ng=1
XMNY VDD AOUT y VSS sg13_lv_nmos w=2u l=1u ng=1
XMSY y VLF VSS VSS sg13_lv_nmos w=0.84u l=2u ng=1

* replica of M1 and the shift resistor
XMS1 r r VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1
XMSR r VLF VSS VSS sg13_lv_nmos w=0.15u l=30u ng=1
XRQ r q VSS rhigh w=0.5u l=456u

* level shift of AOUT
XMP4 x r VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1
XRY x y VSS rhigh w=0.5u l=456u
XCY x y cap_cmim w=36.5u l=36.5u

* gate bias of the MOS resistor
XMT1 r2 r2 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
XMBA ga ga r2 r2 sg13_lv_pmos w=37.5u l=10u ng=1
XMSA ga VLF VSS VSS sg13_lv_nmos w=0.15u l=30u ng=1
XMBB gb gb x x sg13_lv_pmos w=37.5u l=10u ng=1
XMSB gb VLF VSS VSS sg13_lv_nmos w=0.15u l=30u ng=1

* the MOS resistor, used as a resistor
XMRA AIN ga x r2 sg13_lv_pmos w=0.15u l=40u ng=1
XMRB x gb AIN x sg13_lv_pmos w=0.15u l=40u ng=1
.ends level_shifted
