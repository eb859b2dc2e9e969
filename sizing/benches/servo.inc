* Analysis-only rest point for a core without its DC feedback
.param rest=@REST@
* Analysis-only rest point: a DC servo from AOUT into AIN. AIN is also
* pinned through 100 MOhm and 1e9 H to the value that the op bench found, so
* that Newton starts from a well-posed circuit. By hand, with Cf 0.2 pF and
* a gain of 1000: the servo's loop gain Gservo / (w^2 Cf Rsense Csense) is
* 1.3e-6 at 100 Hz, and the pin's 6e10 Ohm at 10 Hz stands against the
* 80 MOhm that AIN shows there. Both paths act below about 10 Hz, where the
* CR-RC weight of 1 us is under 4e-9 and the loop and psrr benches do not
* run. A sense capacitor of 1 F spoilt the AC solution at some corners, so
* it is 0.1 mF.
Rsense aout sense 1e10 noisy=0
Csense sense 0 1e-4
Gservo 0 ain sense rest 0.1u
Vrest rest 0 {rest}
Vpin pin 0 @AIN@
Rpin pin pinned 100meg noisy=0
Lpin pinned ain 1e9
