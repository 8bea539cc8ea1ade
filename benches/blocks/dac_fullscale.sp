leotimingfrontend trim DAC alone: full-scale current against 31 units, each sign
* VBP comes from a diode-connected tail unit on a 1 uA bench source; the folded nodes are held at 0.35 V.
Vsupply vdd 0 {vdd}
Ibias vbp 0 1u
XMPB vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Vbn vbn 0 0.45

Vp itrim_p 0 0.35
Vn itrim_n 0 0.35
.param low_bits=0 high_bits=0 sign=0
Vtrim0 trim0 0 {vdd * low_bits}
Vtrim1 trim1 0 {vdd * high_bits}
Vtrim2 trim2 0 {vdd * high_bits}
Vtrim3 trim3 0 {vdd * high_bits}
Vtrim4 trim4 0 {vdd * high_bits}
Vsign trim_sign 0 {vdd * sign}
Xdac trim0 trim1 trim2 trim3 trim4 trim_sign itrim_p itrim_n vbp vbn vdd 0 trim_dac

.control
* code -1: bit 0 into ITRIM_P
alterparam low_bits = 1
reset
op
* the sources measure the sunk current as negative
let sunk = -i(vp)
set unit = "$&sunk"
* code -31
alterparam high_bits = 1
reset
op
let sunk = -i(vp)
let other = -i(vn)
set minus_full = "$&sunk"
set minus_other = "$&other"
* code +31
alterparam sign = 1
reset
op
let unit_na = $unit * 1e9
let fullscale_ratio = $minus_full / (31 * $unit)
let sign_ratio = -i(vn) / $minus_full
let off_side_minus_pct = 100 * abs($minus_other) / $minus_full
let off_side_plus_pct = 100 * abs(i(vp)) / abs(i(vn))
print unit_na fullscale_ratio sign_ratio off_side_minus_pct off_side_plus_pct
.endc
.end
