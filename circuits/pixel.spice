* leotimingfrontend pixel: csa, discriminator, trim DAC, injection and output inverter

.subckt pixel IN IN_GATE FB_OUT FB_IN VTH VINJ INJECT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_SIGN OUT
+ VBP VBN VCP VCN VBK VBL VDD VSS

Xcsa IN IN_GATE CSAOUT VBL VBP VBN VCP VCN VBK VDD VSS csa
Xdisc CSAOUT VTH ITRIM_P ITRIM_N DISC FB_OUT FB_IN VBP VBN VCP VCN VDD VSS discriminator
Xdac TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_SIGN ITRIM_P ITRIM_N VBP VBN VDD VSS trim_dac
Xinj INJECT VINJ IN VDD VSS injection
Xout OUT DISC VDD VSS sg13g2_inv_1

* wire loads between the blocks of a 55 um pixel
XWcsaout CSAOUT VSS cparasitic c=3f
XWitrimp ITRIM_P VSS cparasitic c=1.5f
XWitrimn ITRIM_N VSS cparasitic c=1.5f
XWdisc DISC VSS cparasitic c=1f
XWout OUT VSS cparasitic c=2f
XWin IN VSS cparasitic c=2f

.ends pixel
