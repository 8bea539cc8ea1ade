leotimingfrontend idle power: mean channel supply power with no hit
.include benches/frame.inc
.option method=gear reltol=1e-4 trtol=1 rshunt=1e12
.include benches/threshold_setup.inc
.control
tran 1n 4u 0 10n
meas tran idle_current avg i(vsupply) from=2u to=4u
meas tran idle_level avg v(vdd) from=2u to=4u
let idle_power = -idle_current * idle_level
echo "idle_power $&idle_power" > power.txt
wrdata power_wave v(out)
.endc
.end
