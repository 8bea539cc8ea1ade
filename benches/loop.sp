leotimingfrontend CSA loop gain: Tian probe at the input gate, 110 fF sensor, discriminator load
.include benches/sources.inc
.include circuits/pixel.spice
.include circuits/channel.spice

* the channel of every other bench, with its input gate taken to the probe instead of IN
Xch in gate follower_gate follower_gate vth vinj inject trim0 trim1 trim2 trim3 trim4 trim_sign out vdd 0 channel
Xnext out_next out bench_vdd 0 sg13g2_inv_1

* probe: forward side the gate, return side the summing node with the sensor, Cf and the reset
Vprobe gate in dc 0 ac 0
Iprobe 0 gate dc 0 ac 0

.option method=gear reltol=1e-4 trtol=1 rshunt=1e12
.include benches/bias_check.inc
.control
* discriminator held quiet
let quiet = $baseline + 0.3
alter vthreshold dc = $&quiet
alter isignal ac = 0

alter vprobe ac = 1
ac dec 20 1k 10G
let forward_re = real(v(gate))
let forward_im = imag(v(gate))
wrdata loop_voltage forward_re forward_im
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 1k 10G
let current_re = real(-i(vprobe))
let current_im = imag(-i(vprobe))
wrdata loop_current current_re current_im
.endc
.end
