* Sizes of the preamplifier core (folded_servo)
* A sizes file that names a core the study does not have.
.param cc_c=50f cc_w=5.720u cc_l=5.720u
.param mc2_w=2.75u mc2_l=2u mc2_ng=1
