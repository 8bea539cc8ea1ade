leotimingfrontend test mode: a burst of four 10 ke- injections counted by the test-mode logic through d_cosim
.include benches/sources.inc
.include circuits/pixel.spice
.include circuits/channel.spice
.option method=gear reltol=1e-4 trtol=1 rshunt=1e12

* channel and its next stage, as in the bench frame but with INJECT from the logic's own buffer
* The frame's strobe buffer in the sources is left idle on its own node.
Xch in in follower_gate follower_gate vth vinj burst_inject trim0 trim1 trim2 trim3 trim4 trim_sign out vdd 0 channel
Xnext out_next out bench_vdd 0 sg13g2_inv_1

* strobe buffer driven by the logic's inject
Rburst_strobe logic_inject burst_strobe 50
Xburst_strobe burst_inject burst_strobe bench_vdd 0 sg13g2_buf_1

* schedule of the one transient
* Icarus runs once in a process, so the threshold search and the burst share one transient. The
* control section only alters levels at its stops: a source whose times change in a paused run
* loses its breakpoints, and the solver then steps over its edges.
.param rest=200n ramp_start=300n ramp_end=18.3u gain_hit=19.5u gain_end=19.9u
+ search_start=20u trial_slot=2u trials=10 threshold_at={search_start + trials * trial_slot}
+ burst_start={threshold_at + 200n}
.param reset_at={burst_start + 30n} step_at={burst_start + 50n} start_at={burst_start + 60n}
+ start_end={burst_start + 85n} burst_stop={burst_start + 6.55u}
.csparam rest={rest} ramp_start={ramp_start} ramp_end={ramp_end}
.csparam gain_hit={gain_hit} gain_end={gain_end} search_start={search_start}
.csparam trial_slot={trial_slot} trials={trials} threshold_at={threshold_at}
.csparam burst_start={burst_start} step_at={step_at} burst_stop={burst_stop}

* clock, reset, TEST_EN and start of the logic
* Reset is released 30 ns into the clock, and start is high across the clock edge at 75 ns, which
* begins the burst. Four pulses of 64 clocks end with busy falling 6475 ns after burst_start.
Vclock clock 0 dc 0 pulse(0 {vdd} {burst_start} 100p 100p 12.4n 25n)
Vreset reset 0 dc 0 pwl(0 0 {reset_at} 0 {reset_at + 100p} {vdd} 1 {vdd})
Venable enable 0 {vdd}
Vstart start 0 dc 0 pwl(0 0 {start_at} 0 {start_at + 100p} {vdd} {start_end} {vdd} {start_end + 100p} 0 1 0)

* replica of CINJ (the injection block's cap_cmim), to read the cap corner
Vcap_drive cap_drive 0 dc 0 pwl(0 0 50n 0 150n 1 1 1)
XCinj_replica cap_drive 0 cap_cmim w=1.78u l=1.77u

* test-mode logic in Icarus
* Both vectors are most significant bit first; burst_length is tied to 4.
Alogic_in [clock reset enable start 0 0 0 0 bench_vdd 0 0 out]
+ [d_clock d_reset d_enable d_start d_length6 d_length5 d_length4 d_length3 d_length2 d_length1 d_length0 d_hit]
+ logic_in
Alogic [d_clock d_reset d_enable d_start d_length6 d_length5 d_length4 d_length3 d_length2 d_length1 d_length0 d_hit]
+ [d_inject d_busy d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0] test_mode
Alogic_out [d_inject d_busy d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0]
+ [logic_inject busy count6 count5 count4 count3 count2 count1 count0] logic_out

* bridge and logic delays
* XSPICE defaults to 1 ns for each. The bridges are made near ideal, the logic's outputs follow
* the clock by 100 ps, and the inject edges are as fast as the bench's own strobe source.
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.model test_mode d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/testmode_cosim.vvp"] delay=100p

.control
set wr_vecnames
set wr_singlescale
set electron = 1.602176634e-19
save v(vdd) v(vth) v(vinj) v(out) v(burst_inject) v(busy)
+ v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6)
+ v(xch.xpix.csaout) v(xch.xpix.disc) v(xch.vbl) v(xch.xbias.nref) vreplica#branch vcap_drive#branch

* trial slots of the threshold search
* Each slot holds one trial of the search in the other benches, timed from the slot's start. VTH
* leaves 0.6 V at 20 ns and reaches the trial level at 60 ns, the 1.0 ke- hit comes at 100 ns,
* OUT is judged up to 230 ns, and VTH is back at 0.6 V at 260 ns. Every slot's corners are in
* VTH's schedule from the start, and the stops only change the trial levels.
let slot_levels = vector(trials) * 0 + 0.6
set vth_trials = ( )
let slot = 0
repeat $&trials
  let slot_start = search_start + slot * trial_slot
  let ramp_from = slot_start + 20n
  let ramp_to = slot_start + 60n
  let back_from = slot_start + 230n
  let back_to = slot_start + 260n
  let level = slot_levels[slot]
  set vth_trials = ( $vth_trials $&ramp_from 0.6 $&ramp_to $&level $&back_from $&level $&back_to 0.6 )
  let slot = slot + 1
end

* VTH and VINJ get their corners now and their levels at the stops
let threshold_ramped = threshold_at + 40n
let step_done = step_at + 1n
alter @vthreshold[pwl] = [ 0 0.6 $&rest 0.6 $&ramp_start 0.6 $&ramp_end 0.6 $vth_trials $&threshold_at 0.6 $&threshold_ramped 0.6 1 0.6 ]
alter @vinject_level[pwl] = [ 0 0 $&step_at 0 $&step_done 0 1 0 ]

* hits on the sensor, 2 ke- for the gain and 1.0 ke- in every trial slot
* Every hit has corners every 0.1 ns through the pulse and every 0.2 ns through the CSA's rise, as
* the trials of the other benches have. Each corner is a breakpoint, so the step stays short there.
* Under a 10 ns ceiling alone the CSA's peak read 3 % high.
* The list outgrows a shell variable, so it is built as a vector.
let gain_current = 2000 * $electron / 1n
let trial_current = 1000 * $electron / 1n
let hit_times = vector(trials + 1)
let hit_currents = vector(trials + 1)
let hit_times[0] = gain_hit
let hit_currents[0] = gain_current
let slot = 0
repeat $&trials
  let hit_times[slot + 1] = search_start + slot * trial_slot + 100n
  let hit_currents[slot + 1] = trial_current
  let slot = slot + 1
end
let hit_count = trials + 1
let signal_shape = vector(2 * (2 + 57 * hit_count)) * 0
let point = 2
let hit = 0
repeat $&hit_count
  let corner = 0
  repeat 12
    let signal_shape[point] = hit_times[hit] + corner * 0.1n
    let signal_shape[point + 1] = hit_currents[hit] * (corner gt 0) * (corner lt 11)
    let point = point + 2
    let corner = corner + 1
  end
  let corner = 0
  repeat 45
    let signal_shape[point] = hit_times[hit] + 1.3n + corner * 0.2n
    let point = point + 2
    let corner = corner + 1
  end
  let hit = hit + 1
end
let signal_shape[point] = 1
alter @isignal[pwl] = signal_shape

* The first pause repeats the operating point's iteration-limit message from before gmin stepping
* converged. It is stale, and the run goes on.
stop when time > $&rest
* A 10 ns step ceiling stopped the solver in a trial slot at tt on the extracted blocks.
tran 0.2n $&burst_stop 0 2n

* bias, baseline and CINJ at rest
meas tran rest_vdd find v(vdd) at=$&rest
meas tran rest_csaout find v(xch.xpix.csaout) at=$&rest
meas tran rest_vbl find v(xch.vbl) at=$&rest
meas tran rest_nref find v(xch.xbias.nref) at=$&rest
meas tran rest_replica find i(vreplica) at=$&rest
meas tran cinj_current avg i(vcap_drive) from=60n to=140n
let replica_current = -rest_replica
let cinj = abs(cinj_current) / 1e7
let upper = 0.9 * rest_vdd
let half = 0.5 * rest_vdd
set supply_level = "$&rest_vdd"
set upper_level = "$&upper"
set half_supply = "$&half"
echo "supply_level $supply_level" > setup.txt
echo "reference_drop $&rest_nref" >> setup.txt
echo "replica_current $&replica_current" >> setup.txt
echo "baseline $&rest_csaout" >> setup.txt
echo "vbl $&rest_vbl" >> setup.txt
echo "cinj $&cinj" >> setup.txt

* trip level in the firing direction, VTH ramping down at 10 mV/us as in the other benches
* The ramp stops where DISC leaves its upper rail, and VTH returns to its resting 0.6 V, so that
* the channel recovers from a short firing before the gain hit. VINJ steps to 10 ke- on CINJ at
* step_at.
let top = rest_csaout + 0.08
let bottom = rest_csaout - 0.1
let injection_level = 10000 * $electron / cinj
echo "injection_level $&injection_level" >> setup.txt
alter @vthreshold[pwl] = [ 0 0.6 $&rest 0.6 $&ramp_start $&top $&ramp_end $&bottom $vth_trials $&threshold_at 0.6 $&threshold_ramped 0.6 1 0.6 ]
alter @vinject_level[pwl] = [ 0 0 $&step_at 0 $&step_done $&injection_level 1 $&injection_level ]
delete all
stop when v(xch.xpix.disc) < $upper_level
stop when time > $&ramp_end
resume
meas tran trip_level find v(vth) when v(xch.xpix.disc)=$upper_level fall=1
echo "trip $&trip_level" >> setup.txt

* VTH back from where the ramp stopped
* ramp_end stays a corner, because the source's next breakpoint is already set there.
let trip_stop = time[length(time) - 1]
let trip_vth = top + (bottom - top) * (trip_stop - ramp_start) / (ramp_end - ramp_start)
let trip_back = trip_stop + 100n
set vth_ramp = "0 0.6 $&rest 0.6 $&ramp_start $&top $&trip_stop $&trip_vth $&trip_back 0.6 $&ramp_end 0.6"
alter @vthreshold[pwl] = [ $vth_ramp $vth_trials $&threshold_at 0.6 $&threshold_ramped 0.6 1 0.6 ]
delete all
stop when time > $&gain_end
resume

* gain from a 2 ke- hit
let gain_before = gain_hit - 1n
meas tran gain_base find v(xch.xpix.csaout) at=$&gain_before
meas tran gain_peak max v(xch.xpix.csaout) from=$&gain_hit to=$&gain_end
let gain = (gain_peak - gain_base) / 2000
echo "gain $&gain" >> setup.txt

* threshold at the 50 % point of a 1.0 ke- hit
* The trials run as in the other benches, between 0.5 ke- and 1.5 ke- times the gain above the trip
* level. Trials 0 and 1 check the two ends and the rest halve the bracket.
* Each hit leaves CSAOUT some 20 uV low for tens of microseconds (the leakage compensation), and a
* fired trial more for a few. The other benches start every trial from the operating point, so a
* stop at the start of each slot adds CSAOUT's departure from its resting level to the trial's VTH.
let quiet_end = trip_level + 1500 * gain
let fires_end = trip_level + 500 * gain
set quiet = "$&quiet_end"
set fires = "$&fires_end"
set reached = 1
set rest_error = 0
echo "trip $&trip_level" > half_point.txt
let trial_number = 0
repeat $&trials
  if trial_number = 0
    set trial = "$fires"
  else
    if trial_number = 1
      set trial = "$quiet"
    else
      let middle = ($fires + $quiet) / 2
      set trial = "$&middle"
    end
  end

  let trial_start = search_start + trial_number * trial_slot
  delete all
  stop when time > $&trial_start
  resume
  meas tran slot_rest find v(xch.xpix.csaout) at=$&trial_start
  let drift = slot_rest - rest_csaout
  let slot_levels[trial_number] = $trial + drift
  let departure = abs(drift)
  let largest = departure * (departure gt $rest_error) + $rest_error * (departure le $rest_error)
  set rest_error = "$&largest"

  set vth_trials = ( )
  let slot = 0
  repeat $&trials
    let slot_start = search_start + slot * trial_slot
    let ramp_from = slot_start + 20n
    let ramp_to = slot_start + 60n
    let back_from = slot_start + 230n
    let back_to = slot_start + 260n
    let level = slot_levels[slot]
    set vth_trials = ( $vth_trials $&ramp_from 0.6 $&ramp_to $&level $&back_from $&level $&back_to 0.6 )
    let slot = slot + 1
  end
  alter @vthreshold[pwl] = [ $vth_ramp $vth_trials $&threshold_at 0.6 $&threshold_ramped 0.6 1 0.6 ]

  let trial_hit = trial_start + 100n
  let judged_until = trial_start + 230n
  let trial_end = trial_start + 260n
  delete all
  stop when time > $&trial_end
  resume

  * A window past the last point reads 0 V, so a run that ended early must not judge.
  if time[length(time) - 1] lt judged_until
    set reached = 0
  end
  meas tran trial_peak max v(out) from=$&trial_hit to=$&judged_until
  let fired = trial_peak gt $half_supply
  set fired = "$&fired"
  echo "trial $trial drift $&drift fired $fired" >> half_point.txt
  if trial_number = 0
    set bracket_fires = "$fired"
  end
  if trial_number = 1
    set bracket_quiet = "$fired"
  end
  if trial_number gt 1
    if $fired = 1
      set fires = "$trial"
    else
      set quiet = "$trial"
    end
  end
  let trial_number = trial_number + 1
end

* A search that did not reach every trial leaves out its width, which fails the post.
let threshold = ($fires + $quiet) / 2
let width = $quiet - $fires
echo "half_point_rest_error $rest_error" >> setup.txt
echo "half_point_fires $bracket_fires" >> setup.txt
echo "half_point_quiet $bracket_quiet" >> setup.txt
if $reached = 1
  echo "half_point_width $&width" >> setup.txt
end
echo "threshold $&threshold" >> setup.txt

* burst at the threshold
alter @vthreshold[pwl] = [ $vth_ramp $vth_trials $&threshold_at 0.6 $&threshold_ramped $&threshold 1 $&threshold ]
delete all
resume

* hit_count when busy falls
meas tran burst_end when v(busy)=$half_supply fall=1 td=$&burst_start
meas tran count_bit0 find v(count0) at=$&burst_end
meas tran count_bit1 find v(count1) at=$&burst_end
meas tran count_bit2 find v(count2) at=$&burst_end
meas tran count_bit3 find v(count3) at=$&burst_end
meas tran count_bit4 find v(count4) at=$&burst_end
meas tran count_bit5 find v(count5) at=$&burst_end
meas tran count_bit6 find v(count6) at=$&burst_end
let hits = (count_bit0 gt half) + 2 * (count_bit1 gt half) + 4 * (count_bit2 gt half)
+ + 8 * (count_bit3 gt half) + 16 * (count_bit4 gt half) + 32 * (count_bit5 gt half)
+ + 64 * (count_bit6 gt half)
print hits
echo "burst_start $&burst_start" >> setup.txt
wrdata testmode_wave v(out) v(burst_inject) v(vinj) v(busy)
.endc
.end
