* Sizes of the preamplifier core (long_cascode_krummenacher)
* A sizes file whose compensation of 60 fF is none of the searched ones.
.param cc_c=60f cc_w=6.2u cc_l=6.2u
.param mc2_w=2.75u mc2_l=2u mc2_ng=1
