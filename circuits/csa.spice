* csa: charge-sensitive amplifier with Krummenacher reset

.subckt csa IN IN_GATE CSAOUT VBL VBP VBN VCP VCN VBK VDD VSS

* bias gate filters
* The gates are low-passed here so that the noise of the shared bias is not mirrored
* into the CSA (about 170 kHz at tt, 120 to 280 kHz over the corners).
* Filters of PMOS gates hold their capacitor to VDD and place the rhigh over an n-well on
* VDD, so that the gate follows a supply step. On the substrate the resistor held vbp_f 1 %
* short of the step, and the 23 uA source moved with it.
XRBP VBP vbp_f VDD rhigh w=0.5u l=250u $ 0.74 Mohm, gate leakage drops below 0.2 mV
XCBP VDD vbp_f cap_cmim w=18u l=18u $ 0.5 pF of MIM, a MOS capacitor near threshold added its channel noise
XRBN VBN vbn_f VSS rhigh w=0.5u l=250u $ as XRBP
XCBN VSS vbn_f VSS VSS sg13_lv_nmos w=10u l=10u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ 1 pF near threshold

* input branch
* The gate has its own pin, tied to IN in the pixel, so that a bench can break the loop there.
XMIN xdrain IN_GATE VSS VSS sg13_lv_nmos w=14u l=0.2u ng=7 ad=2.38p as=3.06p pd=16.08u ps=20.4u $ 20 uA, short L for gm over Cgs
* The input cascode keeps xdrain still while xfold follows VDD. Without it a supply step
* reached IN through the input device's Cgd, and Cgd was multiplied by the fold's gain.
XMINC xfold vcasn_f xdrain VSS sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ 1 uA per square, narrow for little Cgd on vcasn_f
XMSRC xfold vbp_f VDD VDD sg13_lv_pmos w=48u l=2u ng=24 ad=9.12p as=9.78p pd=57.2u ps=62.4u $ 24 VBP units in 2 um fingers to match the unit

* input cascode gate
* XMCD runs at the density of XMINC, so xdrain sits near the drop of XMCR (0.19 V at ss_cold).
XMCB1 mcb1 vbp_f VDD VDD sg13_lv_pmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ four VBP units in series, 0.25 uA
XMCB2 mcb2 vbp_f mcb1 VDD sg13_lv_pmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMCB3 mcb3 vbp_f mcb2 VDD sg13_lv_pmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMCB4 vcasn vbp_f mcb3 VDD sg13_lv_pmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMCD vcasn vcasn ncr VSS sg13_lv_nmos w=0.3u l=1.2u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u $ 1 uA per square as XMINC
XMCR ncr vcasn VSS VSS sg13_lv_nmos w=0.5u l=60u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ long, in triode, sets the drop
XRCN vcasn vcasn_f VSS rhigh w=0.5u l=250u $ as XRBP, filters the cascode bias's own noise
XCCN VSS vcasn_f VSS VSS sg13_lv_nmos w=10u l=10u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ 100 um2 of gate against XMINC's Cgd from xfold

* folded branch
XRCP VCP vcp_f VDD rhigh w=0.5u l=250u
XCCP vcp_f VDD cap_cmim w=20u l=20u $ 0.6 pF, so xfold follows VDD and XMSRC keeps its Vds
XMCAS CSAOUT vcp_f xfold VDD sg13_lv_pmos w=6u l=0.5u ng=3 ad=1.14p as=1.52p pd=7.14u ps=9.52u $ 3 uA at the VCP density of 2u/0.5u per uA
* Three VBN units. There is no cascode because it would leave no headroom at the 0.40 V baseline.
XMSNK CSAOUT vbn_f VSS VSS sg13_lv_nmos w=3u l=2u ng=3 ad=0.57p as=0.76p pd=4.14u ps=5.52u $ 3 uA, keeps the fold pole well above 80 MHz

* feedback capacitor
XCF CSAOUT IN cap_cmim w=1.95u l=1.95u $ 6.0 fF with its edge

* Krummenacher tail
XRBK VBK vbk_f VDD rhigh w=0.5u l=250u
* The bias drives VBK from a 20 nA diode, which trails a supply step by a quarter for about
* 150 ns. The filter keeps that out of the tail current.
XCBK VDD vbk_f VDD VDD sg13_lv_pmos w=10u l=10u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ 100 um2 near threshold
XKT ktail vbk_f VDD VDD sg13_lv_pmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 20 nA, same device as the VBK reference

* baseline reference
* VBL moves by 2 mV for about 100 ns after a supply step, and CSAOUT follows it.
XRBL VBL vbl_f VSS rhigh w=0.5u l=250u
XCBL VSS vbl_f VSS VSS sg13_lv_pmos w=10u l=10u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ well on VSS, accumulated at 0.4 V

* Krummenacher wells
* The pair's wells sit on kwell, a replica of ktail at rest held by a MOS capacitor. On VDD the
* drain junctions on IN turned a supply step into about 6 e- per mV. On ktail itself the
* gate-to-well capacitance of the output side pumped each hit into ktail, and the reference
* side passed that charge to IN, which cost about 4 % of the gain and a point of ToT linearity.
XKWT1 kw1 vbk_f VDD VDD sg13_lv_pmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ five tail units in series, 4 nA
XKWT2 kw2 vbk_f kw1 VDD sg13_lv_pmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XKWT3 kw3 vbk_f kw2 VDD sg13_lv_pmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XKWT4 kw4 vbk_f kw3 VDD sg13_lv_pmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XKWT5 kwell vbk_f kw4 VDD sg13_lv_pmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XKWR1 VSS vbl_f kwell kwell sg13_lv_pmos w=0.4u l=0.4u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ two pair units at 2 nA each, so kwell equals ktail at rest
XKWR2 VSS vbl_f kwell kwell sg13_lv_pmos w=0.4u l=0.4u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XCKW VSS kwell VSS VSS sg13_lv_nmos w=10u l=5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ 50 um2 of gate

* reference side, all drains into IN
XKR1 IN vbl_f ktail kwell sg13_lv_pmos w=0.4u l=0.4u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ 2 nA units, 0.8 um2 a side for CSAOUT's load at 80 MHz
XKR2 IN vbl_f ktail kwell sg13_lv_pmos w=0.4u l=0.4u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XKR3 IN vbl_f ktail kwell sg13_lv_pmos w=0.4u l=0.4u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XKR4 IN vbl_f ktail kwell sg13_lv_pmos w=0.4u l=0.4u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XKR5 IN vbl_f ktail kwell sg13_lv_pmos w=0.4u l=0.4u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

* output side
* Only one of the five units feeds lcomp and the other four are dumped to VSS. The
* compensation diode then carries 2 nA, which divides its gm by five for a slow lcomp.
XKO1 lcomp CSAOUT ktail kwell sg13_lv_pmos w=0.4u l=0.4u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ as XKR
XKO2 VSS CSAOUT ktail kwell sg13_lv_pmos w=0.4u l=0.4u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XKO3 VSS CSAOUT ktail kwell sg13_lv_pmos w=0.4u l=0.4u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XKO4 VSS CSAOUT ktail kwell sg13_lv_pmos w=0.4u l=0.4u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XKO5 VSS CSAOUT ktail kwell sg13_lv_pmos w=0.4u l=0.4u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

* leakage compensation mirror, 1 to 5
* The gate lgate is driven by a follower from lcomp, so XLD sees a Vds close to that of
* the outputs on IN. As a plain diode at 2 nA it sat near 40 mV at ff_hot, which made the
* mirror 50 % strong.
XLD lcomp lgate VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ long unit for mirror matching at 2 nA
XLF VDD lcomp lgate VSS sg13_lv_nmos w=0.3u l=20u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak and long for about 0.1 V of shift at ff_hot
XLB lgate lgate VSS VSS sg13_lv_nmos w=2.5u l=8u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u $ follower bias of a few nA, not matched
XLM1 IN lgate VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ five XLD units, 10 nA into IN at rest
XLM2 IN lgate VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XLM3 IN lgate VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XLM4 IN lgate VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XLM5 IN lgate VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* A MOS capacitor here leaked 0.3 nA through its gate at tt, a sixth of the diode current.
XCL lcomp VSS cap_cmim w=28u l=28u $ 1.2 pF, 19 to 22 us with 2 nA in XLD

* wire loads
XW1 IN VSS cparasitic c=3f
XW2 CSAOUT VSS cparasitic c=2f

.ends csa
