leotimingfrontend start-up: supply ramps of 1 us and 100 us from zero
.include benches/frame.inc

* unit loads on the bias lines, to read the currents a pixel sees
XUP up_drain xch.vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XUN un_drain xch.vbn 0 0 sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XUK uk_drain xch.vbk vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Vup up_drain 0 0.6
Vun un_drain 0 0.6
Vuk uk_drain 0 0.6

.option method=gear reltol=1e-4 trtol=1 rshunt=1e12
.include benches/bias_check.inc
.control
* A 20 ns ceiling on the step: with 100 ns the solver stalled on VDD at ss_cold once the bias ran.
foreach ramp 1u 100u
  alter @vsupply[pwl] = [ 0 0 $ramp $supply_level 200u $supply_level ]
  let stop = $ramp + 60u
  tran 20n $&stop 0 20n uic
  wrdata startup_$ramp v(vdd) v(xch.xbias.nref) v(xch.xbias.su_gate) i(vup) i(vun) i(vuk) v(replica) i(vreplica)
end
.endc
.end
