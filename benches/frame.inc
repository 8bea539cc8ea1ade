* bench frame: sources, channel and its next stage
.include benches/sources.inc
.include circuits/pixel.spice
.include circuits/channel.spice

* the CSA's input gate is tied to IN and the comparator's loop pins to each other here; only the
* two loop benches break them
Xch in in follower_gate follower_gate vth vinj inject trim0 trim1 trim2 trim3 trim4 trim_sign out vdd 0 channel
Xnext out_next out bench_vdd 0 sg13g2_inv_1
