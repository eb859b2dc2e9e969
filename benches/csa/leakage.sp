* Leakage bench: ENC with 1 nA of detector leakage, the devices' noise and the leakage's shot noise
.include ../../blocks/csa/csa.spice
* The DC feedback runs at pA, so the solver's conductance to ground must be far below 1 pS
.option gmin=1e-14
.param cd=5p cl=0.5p leak=1n

* Preamplifier as its ports ask, IBIAS drawn from VDD
Vdd vdd 0 dc {vdd}
Vref vref 0 dc {vdd}
Ibias vdd ibias dc 6.4u
Xdut ain aout vdd vref 0 ibias csa
Cd ain vref {cd}
Cl aout 0 {cl}
Ileak 0 ain dc {leak}

* The leakage's shot noise, 2 q |leak| in A^2/Hz, from Gaussian samples of
* rms sqrt(q |leak| / 5 ns) held for 5 ns each, white far above the shaper.
* trrandom repeats from the run's seed, where trnoise does not
Ishot 0 ain dc 0 trrandom(2 5n 0 {sqrt(1.602176634e-19 * abs(leak) / 5n)} 0)

* AC test charge into AIN
Iin 0 ain dc 0 ac 1

* Ideal CR-RC of 1 us on AOUT
Ebuffer shaper_in 0 aout 0 1
Chigh shaper_in high 1p
Rhigh high 0 1meg
Ebuffer2 low_in 0 high 0 1
Rlow low_in shaped 1meg
Clow shaped 0 1p

.control
* Counts of the short form
let span = 100u
let settled = 10u

op
* Stop unless this is the working point. Over the seven corners and 30
* samples it draws 64.5 uA (tt, sample 25) to 70.4 uA into VREF, where a
* bias-off state or the snapshot of a failed Newton solve draws a few uA at
* most (signoff run signoff/csa.toml at c118425). The bound is half the least
let vref_current = 0
let vref_current = -i(vref) * 1e6
if not (vref_current >= 32)
  echo "Error: operating point refused, $&vref_current uA into VREF, under the working point's bound of 32 uA"
  quit 1
end
* Charge gain at the shaper's centre, in V per C
ac lin 1 159.155k 159.155k
let charge_gain = mag(v(aout)) * 2 * pi * 159.155e3

* The devices' noise with the leakage flowing, as the noise bench weighs it
noise v(aout) iin dec 10 1 1g
setplot noise1
let w = 2 * pi * frequency
let weight = (w * 1u)^2 / (1 + (w * 1u)^2)^2
let area = integ(onoise_spectrum^2 * weight)
let enc_devices = sqrt(area[length(area) - 1]) * exp(1) / (1.602176634e-19 * ac1.charge_gain)

* The shot noise through the shaper, after it has settled
tran 5n $&span 0 5n
meas tran shaped_mean avg v(shaped) from=$&settled to=$&span
let deviation = (v(shaped) - shaped_mean)^2
meas tran shaped_variance avg deviation from=$&settled to=$&span
let enc_shot = sqrt(shaped_variance) * exp(1) / (1.602176634e-19 * ac1.charge_gain)
let enc = sqrt(noise1.enc_devices^2 + enc_shot^2)
let enc_devices_out = noise1.enc_devices
print enc_devices_out enc_shot enc
.endc
.end
