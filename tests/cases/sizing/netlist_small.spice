* A small netlist of the block's form (small_servo), a test case
.include netlist_small_sizes.spice

.subckt csa AIN AOUT VDD VREF VSS IBIAS
* input FET
XM1 n2 AIN VREF VREF sg13_lv_pmos w={m1_w} l={m1_l} ng={m1_ng}
* feedback: sink from AIN
XM2 AIN IBIAS VSS VSS sg13_lv_nmos w={m2_w} l={m2_l} ng={m2_ng}
* VL filter resistor
XRF n2 AOUT VSS rhigh w={rf_w} l={rf_l}
* feedback capacitor
XCF AIN AOUT cap_cmim w={cf_w} l={cf_l}
.ends csa
