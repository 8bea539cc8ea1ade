.include benches/bias_check.inc
* DC trip level of VTH, and the gain from a 2 ke- hit
.control
* trip level in the firing direction
* VTH ramps down at 10 mV/us through the trip. A transient crosses the fold of the hysteresis loop
* cleanly, where DC sweeps stopped with convergence errors at ss_cold.
let top = $baseline + 0.08
let bottom = $baseline - 0.1
set ramp_top = "$&top"
set ramp_bottom = "$&bottom"
alter vthreshold dc = $ramp_top
alter @vthreshold[pwl] = [ 0 $ramp_top 0.5u $ramp_top 18.5u $ramp_bottom 1 $ramp_bottom ]
tran 10n 18.6u 0 10n
meas tran trip_level find v(vth) when v(xch.xpix.disc)=$upper_level fall=1
set trip = "$&trip_level"
echo "trip $trip" >> setup.txt

* gain from a 2 ke- hit, discriminator held quiet
* ngspice starts an analysis from the last solution, which is fired here and does not converge at
* ss_cold, so the circuit is reset first. A reset also undoes every earlier alter.
reset
let quiet = $trip + 0.2
alter vthreshold dc = $&quiet
alter @vthreshold[pwl] = [ 0 $&quiet 1 $&quiet ]
let charge_current = 2000 * $electron / 1n
alter @isignal[pulse] = [ 0 $&charge_current 100n 100p 100p 900p 40u ]
tran 0.2n 500n
meas tran gain_base find v(xch.xpix.csaout) at=99n
meas tran gain_peak max v(xch.xpix.csaout) from=100n to=500n
let gain_per_electron = (gain_peak - gain_base) / 2000
set gain = "$&gain_per_electron"
echo "gain $gain" >> setup.txt
.endc
