* discriminator: folded-cascode OTA into a Traff current comparator, decision from the followers' currents

.subckt discriminator CSAOUT VTH ITRIM_P ITRIM_N DISC FB_OUT FB_IN VBP VBN VCP VCN VDD VSS

* tail, two VBP units
XMP0A tail VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ VBP unit, 2 uA for the pair's gm
XMP0B tail VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* input pair, ABBA, wells on the tail
XMP1A ITRIM_P CSAOUT tail tail sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ 1 um2 fingers, 2 um2 a side keeps CSAOUT near 10 fF
XMP2A ITRIM_N VTH tail tail sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMP2B ITRIM_N VTH tail tail sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMP1B ITRIM_P CSAOUT tail tail sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* folded sinks, two VBN units a side
XMN1A ITRIM_P VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ 1 uA of the tail plus a 1 uA cascode branch
XMN1B ITRIM_P VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMN2A ITRIM_N VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMN2B ITRIM_N VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* folded cascodes
XMN3 mirror VCN ITRIM_N VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ 1u/0.5u per uA
XMN4 cmp VCN ITRIM_P VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ 1u/0.5u per uA

* cascoded PMOS mirror
XMP3 mirror_source mirror VDD VDD sg13_lv_pmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ short L keeps the mirror pole high
XMP4 output_source mirror VDD VDD sg13_lv_pmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMP5 mirror VCP mirror_source VDD sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ 2u/0.5u per uA
XMP6 cmp VCP output_source VDD sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ 2u/0.5u per uA

* hysteresis, sunk from ITRIM_P while fired
* The current is about 12 mV times the pair's gm. Series stacks of the VBN unit make it.
XMNHA1 hysteresis_source VBN mnha_1 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ two stacks of seven VBN units, 0.29 uA
XMNHA2 mnha_1 VBN mnha_2 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMNHA3 mnha_2 VBN mnha_3 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMNHA4 mnha_3 VBN mnha_4 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMNHA5 mnha_4 VBN mnha_5 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMNHA6 mnha_5 VBN mnha_6 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMNHA7 mnha_6 VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMNHB1 hysteresis_source VBN mnhb_1 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMNHB2 mnhb_1 VBN mnhb_2 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMNHB3 mnhb_2 VBN mnhb_3 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMNHB4 mnhb_3 VBN mnhb_4 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMNHB5 mnhb_4 VBN mnhb_5 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMNHB6 mnhb_5 VBN mnhb_6 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMNHB7 mnhb_6 VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMN6 ITRIM_P fire hysteresis_source VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ switch

* loop amplifier: inverter on cmp, starved by VBP and VBN stacks
* The inverter holds cmp between its own thresholds, away from either rail at every corner, so both
* OTA cascodes keep their headroom.
XMPS1 starve_p1 VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ two VBP units in series, 0.5 uA: the level shift's 0.25 uA and the NMOS side's
XMPS2 inverter_p VBP starve_p1 VDD sg13_lv_pmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMP7 FB_OUT cmp inverter_p inverter_p sg13_lv_pmos w=0.5u l=1u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ long, well on its source, for a low Vsg above cmp
XMN7I FB_OUT cmp inverter_n VSS sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMNS1 inverter_n VBN starve_n1 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ four VBN units in series, 0.25 uA
XMNS2 starve_n1 VBN starve_n2 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMNS3 starve_n2 VBN starve_n3 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMNS4 starve_n3 VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* level shift to the PMOS follower's gate, replicas of both followers at 0.25 uA
XMN7 FB_IN FB_IN middle VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ replica of MN9
XMP9A drive_low drive_low middle middle sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ four replicas of an MP10 finger, wells on their sources as in MP10
XMP9B drive_low drive_low middle middle sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMP9C drive_low drive_low middle middle sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMP9D drive_low drive_low middle middle sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMN81 drive_low VBN mn8_1 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ four VBN units in series, 0.25 uA
XMN82 mn8_1 VBN mn8_2 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMN83 mn8_2 VBN mn8_3 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMN84 mn8_3 VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* followers, about 0.25 uA each at balance
XMN9 follower_n FB_IN cmp VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ weak inversion
XMP10A follower_p drive_low cmp cmp sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ four fingers, wells on cmp for a low Vsg, so drive_low keeps room above VSS
XMP10B follower_p drive_low cmp cmp sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMP10C follower_p drive_low cmp cmp sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMP10D follower_p drive_low cmp cmp sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* decision: copies of each follower's drain current, against each other
* KCL at cmp makes the two copies differ by the OTA's output current, so they cross where it is zero.
XMP11 follower_n follower_n VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ small, so the mirror follows the follower within a nanosecond
XMP12A decision follower_n VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ four copies, so decision slews on four times the OTA current
XMP12B decision follower_n VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMP12C decision follower_n VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMP12D decision follower_n VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMN11 follower_p follower_p VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMN12A decision follower_p VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMN12B decision follower_p VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMN12C decision follower_p VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMN12D decision follower_p VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u

* output inverters
* The first one is small, so decision has little charge to move before DISC falls.
XMN13 decided decision VSS VSS sg13_lv_nmos w=0.45u l=0.5u ng=1 ad=0.13p as=0.13p pd=1.48u ps=1.48u $ long and three times the PMOS, so it trips low at every corner
XMP13 decided decision VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
XMN15 fire decided VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMP15 fire decided VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN14 DISC fire VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMP14 DISC fire VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

.ends discriminator
