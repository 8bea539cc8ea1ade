leotimingfrontend walk: ToA of a 2 ke- hit against a 29 ke- hit at OUT
.include benches/frame.inc
.option method=gear reltol=1e-4 trtol=1 rshunt=1e12
.include benches/threshold_setup.inc
.control
let charge_current = 2000 * $electron / 1n
alter @isignal[pulse] = [ 0 $&charge_current 100n 100p 100p 900p 40u ]
tran 0.05n 400n
wrdata walk_small v(out) v(xch.xpix.csaout)

let charge_current = 29000 * $electron / 1n
alter @isignal[pulse] = [ 0 $&charge_current 100n 100p 100p 900p 40u ]
tran 0.05n 400n
wrdata walk_large v(out) v(xch.xpix.csaout)
.endc
.end
