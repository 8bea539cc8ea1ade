* threshold at the 50 % point of a 1.0 ke- hit
* VTH is bisected between 0.5 ke- and 1.5 ke- times the 2 ke- peak gain above the trip level. A
* 1.0 ke- hit must fire at the lower end and stay quiet at the upper one. Needs $trip, $gain,
* $baseline, $electron and $half_supply, and leaves $threshold.
.control
* 1.0 ke- hit at 100 ns, with corners every 0.1 ns through the pulse and every 0.2 ns through the
* CSA's rise
* Each corner is a breakpoint, so the step stays short there. Under the trials' 2 ns ceiling the
* plain pulse read the CSA's peak 3 % high.
let unit_hit = 1000 * $electron / 1n
set hit_shape = ( 0 0 )
let corner = 0
repeat 12
  let corner_time = 100n + corner * 0.1n
  let corner_level = unit_hit * (corner gt 0) * (corner lt 11)
  set hit_shape = ( $hit_shape $&corner_time $&corner_level )
  let corner = corner + 1
end
let corner = 0
repeat 45
  let corner_time = 101.3n + corner * 0.2n
  set hit_shape = ( $hit_shape $&corner_time 0 )
  let corner = corner + 1
end
let quiet = $trip + 1500 * $gain
let fires = $trip + 500 * $gain
let rest = $trip + 0.2
set quiet = "$&quiet"
set fires = "$&fires"
set rest = "$&rest"
set trial_number = 0
set rest_error = 0
echo "trip $trip" > half_point.txt

* trials 0 and 1 check the two ends, the rest halve the bracket
* Each trial parks VTH at its resting level again before the run ends, so that the next operating
* point starts from an unfired solution even where the hit never released. The CSA has more than
* one DC state, and at ff with passives wcs every other operating point with VTH resting at 0.6 V
* landed with CSAOUT near 0.98 V, so VTH rests 0.2 V above the trip, as in the gain run, and the
* search keeps the largest departure of CSAOUT from its baseline before a hit.
repeat 10
  if $trial_number = 0
    set trial = "$fires"
  else
    if $trial_number = 1
      set trial = "$quiet"
    else
      let middle = ($fires + $quiet) / 2
      set trial = "$&middle"
    end
  end
  alter @isignal[pwl] = [ $hit_shape 1 0 ]
  alter @vthreshold[pwl] = [ 0 $rest 20n $rest 60n $trial 230n $trial 260n $rest 1 $rest ]
  tran 0.2n 300n 0 2n
  meas tran trial_peak max v(out) from=100n to=230n
  meas tran trial_rest find v(xch.xpix.csaout) at=99n
  let departure = abs(trial_rest - $baseline)
  let largest = departure * (departure gt $rest_error) + $rest_error * (departure le $rest_error)
  set rest_error = "$&largest"
  let fired = trial_peak gt $half_supply
  set fired = "$&fired"
  echo "trial $trial fired $fired" >> half_point.txt
  if $trial_number = 0
    set bracket_fires = "$fired"
  end
  if $trial_number = 1
    set bracket_quiet = "$fired"
  end
  if $trial_number gt 1
    if $fired = 1
      set fires = "$trial"
    else
      set quiet = "$trial"
    end
  end
  let next = $trial_number + 1
  set trial_number = "$&next"
  destroy
end

let level = ($fires + $quiet) / 2
let width = $quiet - $fires
set threshold = "$&level"
echo "half_point_rest_error $rest_error" >> setup.txt
echo "half_point_fires $bracket_fires" >> setup.txt
echo "half_point_quiet $bracket_quiet" >> setup.txt
echo "half_point_width $&width" >> setup.txt
echo "threshold $threshold" >> setup.txt

* Operating points keep VTH at its resting level; transients ramp it to the threshold.
alter vthreshold dc = $rest
alter @vthreshold[pwl] = [ 0 $rest 20n $rest 60n $threshold 1 $threshold ]
alter @isignal[pulse] = [ 0 0 100n 100p 100p 900p 40u ]
.endc
