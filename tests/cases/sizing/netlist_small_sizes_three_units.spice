* Sizes of a small netlist whose Cf has three units, one more than the netlist, a test case
.param m1_w=20u m1_l=0.5u m1_ng=2
.param m2_w=1.5u m2_l=2u m2_ng=1
.param rf_w=0.5u rf_l=50u
.param cf_c=454.8f cf_units=3 cf_w=10.000u cf_l=10.000u
