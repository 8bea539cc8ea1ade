leotimingfrontend supply coupling: VDD stepped by 20 mV at idle, CSAOUT excursion and OUT edges
.include benches/frame.inc
.option method=gear reltol=1e-4 trtol=1 rshunt=1e12
.include benches/threshold_setup.inc
.control
* VDD up by 20 mV at 1 us and back at 4 us, 1 ns edges, through Rsupply and Csupply
let low = @vsupply[dc]
let high = low + 0.02
set step_low = "$&low"
set step_high = "$&high"
alter @vsupply[pwl] = [ 0 $step_low 1u $step_low 1.001u $step_high 4u $step_high 4.001u $step_low 1 $step_low ]
tran 1n 7u 0 1n
wrdata supply_wave v(vdd) v(xch.xpix.csaout) v(out)
.endc
.end
