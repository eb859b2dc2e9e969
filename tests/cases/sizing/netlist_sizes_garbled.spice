* Sizes of a small netlist with a garbled width, a test case
.param m1_w=2O0u m1_l=0.5u m1_ng=2
