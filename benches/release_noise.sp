leotimingfrontend noisy release: OUT edges of eight trains of twelve noisy 2 ke- hits
* The long form of the retrigger bench's two trains, run outside CI by make release-noise.
.include benches/frame.inc
.include benches/noise.inc
.option method=gear reltol=1e-4 rshunt=1e12
.include benches/threshold_setup.inc
.include benches/noise_sizing.inc
.control
set train_count = 8
.endc
.include benches/release_train.inc
.end
