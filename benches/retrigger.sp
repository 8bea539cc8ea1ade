leotimingfrontend retriggering: OUT edges of noisy 10 ke- hits and of two trains of noisy 2 ke- hits
.include benches/frame.inc
.include benches/noise.inc
.option method=gear reltol=1e-4 rshunt=1e12
.include benches/threshold_setup.inc
.include benches/noise_sizing.inc
.control
* three 10 ke- hits 1 us apart, with the sized noise
alter @vsensor_noise[trrandom] = [ 2 400p 170p $sigma 0 ]
let charge_current = 10000 * $electron / 1n
alter @isignal[pulse] = [ 0 $&charge_current 200n 100p 100p 900p 1u ]
tran 0.4n 3.2u
wrdata retrigger_wave v(out)
destroy all
* two trains of twelve 2 ke- hits: the short form of the release_noise bench's eight
set train_count = 2
.endc
.include benches/release_train.inc
.end
