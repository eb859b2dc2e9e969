* Sizing bench: the start-up's last point released into an operating point
@HEADER@
@CORE@
.param cd=5p cl=0.5p ibias=@IBIAS@
@XCORE@
@FIXTURE@
* AOUT is held at the start-up's last value through a conductance of 1 mS,
* which a DC sweep then takes to zero.
* From the last point alone Newton did not converge at ss -20 C and 1.08 V,
* and gmin and source stepping then found a point with the bias off, which
* the start-up does not reach. Held, Newton converges, and the sweep
* follows that point to where the holding conductance is zero.
Vpin pin 0 1e-3
@PINS@
@NODESET@
.control
op
dc vpin 1e-3 0 -1e-5
@LAST@
.endc
.end
