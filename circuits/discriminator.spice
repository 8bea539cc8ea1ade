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
XMN3 mirror VCN ITRIM_N VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u $ small, its source sits on the folded node
XMN4 cmp VCN ITRIM_P VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* cascoded PMOS mirror
XMP3 mirror_source mirror VDD VDD sg13_lv_pmos w=0.35u l=0.7u ng=1 ad=0.1015p as=0.1015p pd=1.28u ps=1.28u $ 0.25 um2 for the untrimmed spread, W/L 0.5 so mirror sits low enough for XMP5 at ff_hot
XMP4 output_source mirror VDD VDD sg13_lv_pmos w=0.35u l=0.7u ng=1 ad=0.1015p as=0.1015p pd=1.28u ps=1.28u
XMP5 mirror VCP mirror_source VDD sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ small drain on mirror and cmp
XMP6 cmp VCP output_source VDD sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* loop amplifier around cmp
* middle copies the level of cmp. MP7 is twice MP8, so the loop gain is about 2.5 and cmp balances
* near middle, between the OTA's cascodes at every corner.
XMP7A FB_OUT cmp VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ 2 um long, so cmp sits low enough for XMP6 at ff_hot and high enough for XMN8 at ss_cold
XMP7B FB_OUT cmp VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
XMP8 middle middle VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ unit of MP7
XMN7 FB_IN FB_IN middle VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ replica of MN9
XMP9A drive_low drive_low middle middle sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ three replicas of an MP10 finger, wells on their sources as in MP10
XMP9B drive_low drive_low middle middle sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMP9C drive_low drive_low middle middle sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMN8 drive_low VBN VSS VSS sg13_lv_nmos w=1u l=8u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ 0.25 uA as four VBN units, one device so drive_low needs a single Vdsat

* followers, about 0.17 uA each at balance
XMN9 follower_n FB_IN cmp VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ weak inversion
XMP10A follower_p drive_low cmp cmp sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ two fingers, wells on cmp, so no body effect lowers drive_low
XMP10B follower_p drive_low cmp cmp sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* decision: copy of each follower's drain current, against each other
* KCL at cmp makes the two copies differ by the OTA's output current, so they cross where it is zero.
XMP11 follower_n follower_n VDD VDD sg13_lv_pmos w=0.45u l=0.3u ng=1 ad=0.1305p as=0.1305p pd=1.48u ps=1.48u $ W/L 1.5 keeps follower_n about 65 mV above cmp, so MN9 stays saturated
XMP12A decision follower_n VDD VDD sg13_lv_pmos w=0.45u l=0.3u ng=1 ad=0.1305p as=0.1305p pd=1.48u ps=1.48u $ two copies, twice the current into decision
XMP12B decision follower_n VDD VDD sg13_lv_pmos w=0.45u l=0.3u ng=1 ad=0.1305p as=0.1305p pd=1.48u ps=1.48u
XMN11 follower_p follower_p VSS VSS sg13_lv_nmos w=0.6u l=1.2u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u $ 0.72 um2 each: while fired these copies carry the hysteresis current and the keep current, so their ratio error spreads the hysteresis (0.75 mV rms at ss_cold); larger copies delay the release and, by this diode's turn-off, the fire
XMN12A decision follower_p VSS VSS sg13_lv_nmos w=0.6u l=1.2u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN12B decision follower_p VSS VSS sg13_lv_nmos w=0.6u l=1.2u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u

* keep currents in the follower mirrors
* About 0.1 uA at ff_hot on each diode keeps the mirror's pole fast while its follower idles near
* 20 nA. Equal on both sides, so the copies still cross at zero OTA current.
XMKN follower_n VBN VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ 10 um, since this narrow NMOS draws 1.6 times its W/L share of the VBN unit
XMKP follower_p VBP VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ a twentieth of the VBP unit's W/L

* hysteresis, sourced into decision while fired
* While DISC is low the current holds decision up, so the pixel lets go only once the OTA's current
* has reversed by half of it, through the two decision copies: about 10.5 mV of CSAOUT at tt (9 mV
* at ss_cold, 12 mV at ff_hot, since a VBP current over the pair's gm follows kT/q). Its loop runs
* through XMN14/XMP14 alone, so a release, once DISC begins to rise, completes at decision and leaves
* the OTA undisturbed. At a 1 ke- threshold VTH sits only 17 to 20 mV above the trip, so a fired
* pixel still lets go about 8 mV above the baseline, where the tail still falls.
XMPH decision DISC hysteresis_source VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ switch on the decision side, so no charge stored on the source's side leaks into decision after DISC rises
XMPHS hysteresis_source VBP VDD VDD sg13_lv_pmos w=1u l=2.25u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ about 0.45 uA at tt, a little under half a VBP unit; small, since its gate couples the switch's edges onto VBP, which the CSA shares

* output inverter
XMN14 DISC decision VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u $ low trip level, decision rises on a hit
XMP14 DISC decision VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u $ weaker than XMN14, for the low trip

.ends discriminator
