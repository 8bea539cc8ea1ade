* bench frame of the comparator loop: the channel of every other bench, with its loop pins taken
* to a Tian probe (forward side the followers' gates, return side the loop amplifier's output)
.include benches/sources.inc
.include circuits/pixel.spice
.include circuits/channel.spice

Xch in in loop_return follower_gate vth vinj inject trim0 trim1 trim2 trim3 trim4 trim_sign out vdd 0 channel
Xnext out_next out bench_vdd 0 sg13g2_inv_1

Vprobe follower_gate loop_return dc 0 ac 0
Iprobe 0 follower_gate dc 0 ac 0
