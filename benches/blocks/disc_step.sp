leotimingfrontend discriminator alone: delay for a 40 mV step at CSAOUT, from 25 mV below VTH to 15 mV above
* The bias block makes the bias voltages, and CSAOUT comes through 1 kOhm like the CSA's output.
.include circuits/bias.spice

Vsupply supply 0 dc {vdd}
Rsupply supply vdd 1
Csupply vdd 0 1n
Vbench bench_vdd 0 {vdd}

Xbias vbp vbn vcp vcn vbk vbl vdd 0 bias
Xdisc csaout vth itrim_p itrim_n disc follower_gate follower_gate vbp vbn vcp vcn vdd 0 discriminator
Xnext out disc bench_vdd 0 sg13g2_inv_1
Xload out_next out bench_vdd 0 sg13g2_inv_1

Vthreshold threshold 0 0.42
Rthreshold threshold vth 2k
Cthreshold vth 0 1p
Vstep step 0 pwl(0 0.395 100n 0.395 100.1n 0.435)
Rstep step csaout 1k

.option method=gear reltol=1e-4
.control
tran 0.01n 200n 0 1n
meas tran crossing when v(csaout)=0.42 rise=1
let half = v(bench_vdd)[0] / 2
meas tran decision when v(disc)=$&half fall=1
let delay_ns = (decision - crossing) * 1e9
meas tran disc_idle find v(disc) at=99n
print delay_ns disc_idle
.endc
.end
