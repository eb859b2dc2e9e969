* A small netlist of the block's form (small_servo), a test case
* Deliberate fault for a test: RF is an ideal resistor
.include netlist_small_sizes.spice

.subckt csa AIN AOUT VDD VREF VSS IBIAS
* input FET
XM1 n2 AIN VREF VREF sg13_lv_pmos w={m1_w} l={m1_l} ng={m1_ng}
* feedback: sink from AIN
XM2 AIN IBIAS VSS VSS sg13_lv_nmos w={m2_w} l={m2_l} ng={m2_ng}
* VL filter resistor
RF n2 AOUT 1G
* feedback capacitor
XCF AIN AOUT cap_cmim w={cf_w} l={cf_l}
.ends csa
