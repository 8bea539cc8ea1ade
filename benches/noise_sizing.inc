* series noise behind the sensor, sized so that CSAOUT's rms at idle equals the integrated .noise
* at CSAOUT from 1 kHz to 10 GHz (with the leakage's shot noise of noise.inc)
* A 400 ps step puts the noise out to about 1 GHz, well beyond the CSA and the discriminator. The
* noise starts 170 ps late, so that its steps never land on the corners of the threshold ramp or a
* hit: coincident breakpoints stopped the solver at 20 ns at ss_cold. Leaves $sigma and writes
* noise_sizing.txt.
.control
noise v(xch.xpix.csaout) isignal dec 20 1k 10G
set target = "$&onoise_total"

* unit series noise of 1 mV rms, no hit
alter @vsensor_noise[trrandom] = [ 2 400p 170p 1m 0 ]
tran 0.4n 1.1u
meas tran unit_mean avg v(xch.xpix.csaout) from=100n to=1.1u
let centred = v(xch.xpix.csaout) - unit_mean
meas tran unit_rms rms centred from=100n to=1.1u
let series = 1m * $target / unit_rms
set sigma = "$&series"
echo "target $target" > noise_sizing.txt
echo "unit_rms $&unit_rms" >> noise_sizing.txt
echo "sigma $sigma" >> noise_sizing.txt
destroy all
.endc
