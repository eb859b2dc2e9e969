* Sizes of the preamplifier core (regulated_servo)
* A sizes file without the VCP diode.
.param cc_c=50f cc_w=5.720u cc_l=5.720u
