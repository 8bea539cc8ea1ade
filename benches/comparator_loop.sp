leotimingfrontend comparator loop gain: Tian probe at the followers' gates, discriminator balanced and unfired
.include benches/comparator_frame.inc

.option method=gear reltol=1e-4 trtol=1
.include benches/bias_check.inc
.include benches/threshold_setup.inc
.control
* balanced and unfired: VTH just above the ramped trip
* Both states exist inside the hysteresis band, and every analysis finds its own operating point,
* which can land fired even right after an unfired one. DISC is therefore read from the operating
* point of each probe run itself (the drain of the output inverter's NMOS), and the first offset
* under which both runs stay unfired is kept. The post refuses a fired run.
alter isignal ac = 0
foreach offset 0.001 0.0015 0.002 0.003 0.005
  let balanced = $trip + $offset
  set balanced = "$&balanced"
  alter vthreshold dc = $balanced

  alter iprobe ac = 0
  alter vprobe ac = 1
  ac dec 20 1k 10G
  let disc_voltage_run = @n.xch.xpix.xdisc.xmn14.nsg13_lv_nmos[vds]
  let follower_n = @n.xch.xpix.xdisc.xmn9.nsg13_lv_nmos[ids]
  let follower_p = @n.xch.xpix.xdisc.xmp10a.nsg13_lv_pmos[ids] + @n.xch.xpix.xdisc.xmp10b.nsg13_lv_pmos[ids]
  set disc_voltage_run = "$&disc_voltage_run"
  set follower_n = "$&follower_n"
  set follower_p = "$&follower_p"
  let forward_re = real(v(follower_gate))
  let forward_im = imag(v(follower_gate))
  wrdata comparator_loop_voltage forward_re forward_im

  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 20 1k 10G
  let disc_current_run = @n.xch.xpix.xdisc.xmn14.nsg13_lv_nmos[vds]
  set disc_current_run = "$&disc_current_run"
  let current_re = real(-i(vprobe))
  let current_im = imag(-i(vprobe))
  wrdata comparator_loop_current current_re current_im

  if $disc_voltage_run > $upper_level
    if $disc_current_run > $upper_level
      break
    end
  end
end
let offset = $balanced - $trip
echo "offset $&offset" > comparator_loop.txt
echo "disc_voltage_run $disc_voltage_run" >> comparator_loop.txt
echo "disc_current_run $disc_current_run" >> comparator_loop.txt
echo "follower_n $follower_n" >> comparator_loop.txt
echo "follower_p $follower_p" >> comparator_loop.txt
.endc
.end
