leotimingfrontend retriggering: OUT edges of 10 ke- hits with series noise sized from .noise
.include benches/frame.inc
.include benches/noise.inc
.option method=gear reltol=1e-4 rshunt=1e12
.include benches/threshold_setup.inc
.control
* target: integrated noise at CSAOUT
noise v(xch.xpix.csaout) isignal dec 20 1k 10G
set target = "$&onoise_total"

* unit series noise of 1 mV rms behind the sensor, no hit
* A 400 ps step puts the noise out to about 1 GHz, well beyond the CSA and the discriminator.
* The noise starts 170 ps late, so that its steps never land on the corners of the threshold ramp
* or the hit: coincident breakpoints stopped the solver at 20 ns at ss_cold.
alter @vsensor_noise[trrandom] = [ 2 400p 170p 1m 0 ]
tran 0.4n 1.1u
meas tran unit_mean avg v(xch.xpix.csaout) from=100n to=1.1u
let centred = v(xch.xpix.csaout) - unit_mean
meas tran unit_rms rms centred from=100n to=1.1u
let sigma = 1m * $target / unit_rms
echo "target $target" > retrigger.txt
echo "unit_rms $&unit_rms" >> retrigger.txt
echo "sigma $&sigma" >> retrigger.txt

* three 10 ke- hits 1 us apart, with the sized noise
alter @vsensor_noise[trrandom] = [ 2 400p 170p $&sigma 0 ]
let charge_current = 10000 * $electron / 1n
alter @isignal[pulse] = [ 0 $&charge_current 200n 100p 100p 900p 1u ]
tran 0.4n 3.2u
wrdata retrigger_wave v(out) v(xch.xpix.csaout)
.endc
.end
