* bias: beta-multiplier reference with cascode mirrors
.subckt bias VBP VBN VCP VCN VBK VBL VDD VSS

* reference core, 1 uA a branch, NMOS in weak inversion
XMPA pa VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit PMOS, so VBP is exact
XMPCA vgn VCP pa VDD sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ cascode as in the pixels
* XMNA is a plain diode. Its Vgs is only 0.12 to 0.25 V in weak inversion, so a cascode above it
* sat in triode at every corner.
XMNA vgn vgn VSS VSS sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ wide for weak inversion
* plain diode; a cascode above it had only its Vsg less 0.27 V and sat in triode at ff_hot
XMPB VBP VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit PMOS
XMNCB VBP VCN nb VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ cascode
* K = 8 copies of XMNA on the resistor
XMNB1 nb vgn nref VSS sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMNB2 nb vgn nref VSS sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMNB3 nb vgn nref VSS sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMNB4 nb vgn nref VSS sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMNB5 nb vgn nref VSS sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMNB6 nb vgn nref VSS sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMNB7 nb vgn nref VSS sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMNB8 nb vgn nref VSS sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
* IU = n UT ln(8) / R(XRREF) with n = 1.18, so 0.99 uA at tt (63.1 kOhm)
* nref_low is VSS here, so the reference current reads v(nref) / R
XRREF nref VSS VSS rppd w=0.5u l=124u $ 63.1 kOhm at tt

* unit NMOS gate, 1 uA
XMPV pv VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ unit
XMPVC VBN VCP pv VDD sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ cascode
* plain diode, Vds 0.29 to 0.38 V against the sinks' 0.24 to 0.29 V. A cascode above it had only
* VBN minus 0.27 V and sat in triode.
XMNV VBN VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit NMOS, so VBN is exact

* NMOS cascode gate, 0.5 uA
XMPN VCN VBP VDD VDD sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ half unit, uncascoded so it runs at start-up
XMNCD VCN VCN ncd VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ half a cascode device
* A resistor keeps the cascode source near 0.25 V at every corner. The triode device that was here
* followed the reference current, from 0.17 V at ss_cold to 0.36 V at ff_hot.
XRCN ncd VSS VSS rhigh w=0.5u l=165u $ about 0.55 MOhm, 0.28 V at 0.5 uA

* PMOS cascode gate, 0.5 uA
XRCP ncp VDD VSS rhigh w=0.5u l=165u $ as XRCN, cascode source near VDD-0.25 V
XMPCD VCP VCP ncp VDD sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ half a cascode device
* The sink mirrors its own diode, fed from VBP alone, so the branch still starts with VBP. A copy
* of the VCN stack kept only VCP less 0.27 V and sat in triode at ss_cold, where VCP is 0.30 V.
XMPS sink_gate VBP VDD VDD sg13_lv_pmos w=1u l=4.35u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ about IU/4, 4.35 um long so the sinks match the VCN branch (0.52 uA at tt)
XMNSD sink_gate sink_gate VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ long, so the sinks at Vds = VCP stay within 6 % of it
XMNS1 VCP sink_gate VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XMNSD
XMNS2 VCP sink_gate VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as XMNSD

* CSA baseline, 0.5 uA
XMPL pl VBP VDD VDD sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ half unit
XMPLC VBL VCP pl VDD sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ cascode
XMNBL VBL VBL VSS VSS sg13_lv_nmos w=0.5u l=6u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ long, near its zero-TC point at 0.5 uA

* Krummenacher tail gate, 20 nA
XMPK VBK VBK VDD VDD sg13_lv_pmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ copy of the CSA tail device
* 50 unit NMOS in series give 1/50 of IU at the unit's own current density
XMNK1 VBK VBN k1 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK2 k1 VBN k2 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK3 k2 VBN k3 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK4 k3 VBN k4 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK5 k4 VBN k5 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK6 k5 VBN k6 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK7 k6 VBN k7 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK8 k7 VBN k8 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK9 k8 VBN k9 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK10 k9 VBN k10 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK11 k10 VBN k11 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK12 k11 VBN k12 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK13 k12 VBN k13 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK14 k13 VBN k14 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK15 k14 VBN k15 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK16 k15 VBN k16 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK17 k16 VBN k17 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK18 k17 VBN k18 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK19 k18 VBN k19 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK20 k19 VBN k20 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK21 k20 VBN k21 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK22 k21 VBN k22 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK23 k22 VBN k23 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK24 k23 VBN k24 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK25 k24 VBN k25 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK26 k25 VBN k26 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK27 k26 VBN k27 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK28 k27 VBN k28 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK29 k28 VBN k29 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK30 k29 VBN k30 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK31 k30 VBN k31 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK32 k31 VBN k32 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK33 k32 VBN k33 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK34 k33 VBN k34 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK35 k34 VBN k35 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK36 k35 VBN k36 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK37 k36 VBN k37 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK38 k37 VBN k38 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK39 k38 VBN k39 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK40 k39 VBN k40 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK41 k40 VBN k41 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK42 k41 VBN k42 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK43 k42 VBN k43 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK44 k43 VBN k44 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK45 k44 VBN k45 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK46 k45 VBN k46 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK47 k46 VBN k47 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK48 k47 VBN k48 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK49 k48 VBN k49 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNK50 k49 VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* start-up, off once running
* The branch is off while v(su_gate) - v(VSS) < 0.1 V (XMSU then more than 0.25 V below threshold).
* One long device rather than a series chain: the chain's inner nodes, which carry only the pull-up's
* tens of nA, stopped the solver (node su1) on transients at ss_cold.
XMSP su_gate VSS VDD VDD sg13_lv_pmos w=0.15u l=80u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak pull-up, about 70 nA
XMSS su_gate VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ unit, pulls su_gate to VSS once IU runs
XMSU VBP su_gate VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ injector, pulls VBP low

* output wires to four pixels
XWVBP VBP VSS cparasitic c=5f
XWVBN VBN VSS cparasitic c=5f
XWVCP VCP VSS cparasitic c=5f
XWVCN VCN VSS cparasitic c=5f
XWVBK VBK VSS cparasitic c=5f
XWVBL VBL VSS cparasitic c=5f

.ends
