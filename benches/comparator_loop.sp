leotimingfrontend comparator loop gain: Tian probe at the followers' gates, discriminator balanced and unfired
.include benches/sources.inc
.include circuits/pixel.spice
.include circuits/channel.spice

* the channel of every other bench, with the comparator's loop pins taken to the probe
Xch in in loop_return follower_gate vth vinj inject trim0 trim1 trim2 trim3 trim4 trim_sign out vdd 0 channel
Xnext out_next out bench_vdd 0 sg13g2_inv_1

* probe: forward side the followers' gates, return side the loop amplifier's output
Vprobe follower_gate loop_return dc 0 ac 0
Iprobe 0 follower_gate dc 0 ac 0

.option method=gear reltol=1e-4 trtol=1
.include benches/bias_check.inc
.include benches/threshold_setup.inc
.control
* balanced and unfired: VTH just above the ramped trip
* Both states exist inside the hysteresis band, and a fresh operating point 1 or 2 mV above the trip
* can land fired, so the first offset whose operating point lands unfired is kept. The post prints
* the followers' currents there, and refuses the point if DISC has fallen.
foreach offset 0.001 0.0015 0.002 0.003 0.005
  let balanced = $trip + $offset
  set balanced = "$&balanced"
  alter vthreshold dc = $balanced
  op
  if v(xch.xpix.disc) > $upper_level
    break
  end
end
let offset = $balanced - $trip
echo "offset $&offset" > comparator_loop.txt
let disc_balance = v(xch.xpix.disc)
let cmp_balance = v(xch.xpix.xdisc.cmp)
let follower_n = @n.xch.xpix.xdisc.xmn9.nsg13_lv_nmos[ids]
let follower_p = @n.xch.xpix.xdisc.xmp10a.nsg13_lv_pmos[ids] + @n.xch.xpix.xdisc.xmp10b.nsg13_lv_pmos[ids]
echo "disc_balance $&disc_balance" >> comparator_loop.txt
echo "cmp_balance $&cmp_balance" >> comparator_loop.txt
echo "follower_n $&follower_n" >> comparator_loop.txt
echo "follower_p $&follower_p" >> comparator_loop.txt

* the sensor source carries ac 1 for the noise benches and must be silent here
alter isignal ac = 0
alter vprobe ac = 1
ac dec 20 1k 10G
let forward_re = real(v(follower_gate))
let forward_im = imag(v(follower_gate))
wrdata comparator_loop_voltage forward_re forward_im
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 1k 10G
let current_re = real(-i(vprobe))
let current_im = imag(-i(vprobe))
wrdata comparator_loop_current current_re current_im

* the state under both probe runs
alter iprobe ac = 0
op
let disc_after = v(xch.xpix.disc)
echo "disc_after $&disc_after" >> comparator_loop.txt
.endc
.end
