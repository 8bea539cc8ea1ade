* injection: CINJ with a CMOS switch on its bottom plate
.subckt injection INJECT VINJ IN VDD VSS

* CINJ, 5.01 fF at cap typ
XCINJ IN plate cap_cmim w=1.78u l=1.77u $ top plate on IN, so the substrate parasitic sits on the driven plate

* local inverter
XMNI inject_b INJECT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ small, drives two switch gates
XMPI inject_b INJECT VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ twice the NMOS, trip near mid-supply

* plate to VINJ while INJECT is high
XMNT plate INJECT VINJ VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum-size switches keep their channel charge small
XMPT plate inject_b VINJ VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ carries VINJ near 0.71 V

* plate to VSS while INJECT is low
XMNR plate inject_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

XWP plate VSS cparasitic c=0.5f
XWB inject_b VSS cparasitic c=0.5f

.ends
