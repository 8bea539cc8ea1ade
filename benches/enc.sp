leotimingfrontend ENC: integrated noise at CSAOUT over the peak response to 1 e-
.include benches/frame.inc
.include benches/noise.inc
.option method=gear reltol=1e-4 trtol=1 rshunt=1e12
.include benches/bias_check.inc
.control
* discriminator held quiet
let quiet = $baseline + 0.3
alter vthreshold dc = $&quiet
op

noise v(xch.xpix.csaout) isignal dec 20 1k 10G 1
let csaout_noise = onoise_total
echo "csaout_noise $&csaout_noise" > enc.txt
print all > enc_devices.txt

* peak response to 1 ke-
let charge_current = 1000 * $electron / 1n
alter @isignal[pulse] = [ 0 $&charge_current 100n 100p 100p 900p 40u ]
tran 0.1n 400n
meas tran enc_base find v(xch.xpix.csaout) at=99n
meas tran enc_peak max v(xch.xpix.csaout) from=100n to=400n
let peak_per_electron = (enc_peak - enc_base) / 1000
echo "peak_per_electron $&peak_per_electron" >> enc.txt
.endc
.end
