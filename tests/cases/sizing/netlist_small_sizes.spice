* Sizes of a small netlist (small_servo), a test case
.param m1_w=20u m1_l=0.5u m1_ng=2
.param m2_w=1.5u m2_l=2u m2_ng=1
.param rf_w=0.5u rf_l=50u
.param cf_c=303.2f cf_units=2 cf_w=10.000u cf_l=10.000u
