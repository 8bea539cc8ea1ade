* trains of twelve 2 ke- hits 500 ns apart, the first at 200 ns, with the sized series noise
* Hits of 2 ke- end close above the 1 ke- threshold, on a slow tail, where a noisy release is most
* likely to turn back. The $train_count transients continue the run's random stream, seeded by the
* corner, so each draws its own noise sequence. Needs $sigma, $electron and $train_count; writes
* train_wave_N and trains.txt.
.control
let train_current = 2000 * $electron / 1n
alter @isignal[pulse] = [ 0 $&train_current 200n 100p 100p 900p 500n ]
set train_number = 1
repeat $train_count
  alter @vsensor_noise[trrandom] = [ 2 400p 170p $sigma 0 ]
  tran 0.4n 6.2u
  wrdata train_wave_$train_number v(out)
  destroy all
  let next = $train_number + 1
  set train_number = "$&next"
end
echo "trains $train_count" > trains.txt
.endc
