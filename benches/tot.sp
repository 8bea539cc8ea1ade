leotimingfrontend ToT linearity: 2 to 20 ke- in steps of 2 ke-, and OUT pulses of each hit from 1.5 ke-
.include benches/frame.inc
.option method=gear reltol=1e-4 trtol=1 rshunt=1e12
.include benches/threshold_setup.inc
* A 10 ns step ceiling stopped the solver on the release edge of the 20 ke- hit at ss_cold.
* Each record runs 1.5 us past its hit, so that a release late on the flat end of the tail, or a
* second pulse after it, is still seen.
.control
foreach kilo 1.5 2 4 6 8 10 12 14 16 18 20
  let charge_current = $kilo * 1000 * $electron / 1n
  alter @isignal[pulse] = [ 0 $&charge_current 100n 100p 100p 900p 40u ]
  tran 0.2n 1.6u 0 2n
  wrdata tot_$kilo v(out)
  destroy
end
.endc
.end
