leotimingfrontend channel: a 10 ke- sensor hit, then a 10 ke- injection through the strobe buffer
.include benches/frame.inc
.option method=gear reltol=1e-4 trtol=1 rshunt=1e12
.include benches/threshold_setup.inc
.control
* sensor hit at 200 ns
let charge_current = 10000 * $electron / 1n
alter @isignal[pulse] = [ 0 $&charge_current 200n 100p 100p 900p 40u ]

* injection: strobe up at 700 ns (hole-like), down at 1.5 us (electron-like)
let injection_level = 10000 * $electron / 5f
alter vinject_level dc = $&injection_level
alter @vstrobe[pulse] = [ 0 $supply_level 700n 100p 100p 800n 20u ]

tran 0.2n 2.2u 0 10n
wrdata channel_wave v(out) v(xch.xpix.csaout) v(xch.xpix.disc) v(inject)
.endc
.end
