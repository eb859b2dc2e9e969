* Sizes of the preamplifier core (regulated_servo)
* A sizes file cut to the lines that name the chosen design and its two searched choices.
.param m1_w=300u m1_l=0.5u m1_ng=30
.param cc_c=50f cc_w=5.720u cc_l=5.720u
.param mc2_w=2.75u mc2_l=2u mc2_ng=1
