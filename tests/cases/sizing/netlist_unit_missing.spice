* A small netlist of the block's form (small_servo), a test case
* Deliberate fault for a test: Cf's second unit is missing, and its third follows its first
.include netlist_small_sizes.spice

.subckt csa_core AIN AOUT VDD VREF VSS VLF VHF VCP N2 G3
* input FET
XM1 N2 AIN VREF VREF sg13_lv_pmos w={m1_w} l={m1_l} ng={m1_ng}
* feedback capacitor
XCF1 AIN AOUT cap_cmim w={cf_w} l={cf_l}
XCF3 AIN AOUT cap_cmim w={cf_w} l={cf_l}
.ends csa_core

.subckt csa_bias IBIAS VDD VSS VL VLF VH VHF VCP
* VL filter resistor
XRF VL VLF VSS rhigh w={rf_w} l={rf_l}
.ends csa_bias

.subckt csa_servo AIN AOUT VDD VREF VSS VL VLF FB_G FB_H FB_VGF FB_VREST
* feedback: sink from AIN
XM2 AIN fb_x VSS VSS sg13_lv_nmos w={m2_w} l={m2_l} ng={m2_ng}
.ends csa_servo

.subckt csa AIN AOUT VDD VREF VSS IBIAS
Xcore AIN AOUT VDD VREF VSS vlf vhf vcp n2 g3 csa_core
Xbias IBIAS VDD VSS vl vlf vh vhf vcp csa_bias
Xservo AIN AOUT VDD VREF VSS vl vlf fb_g fb_h fb_vgf fb_vrest csa_servo
.ends csa
