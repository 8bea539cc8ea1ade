* leotimingfrontend channel: one bias and one pixel

.subckt channel IN IN_GATE FB_OUT FB_IN VTH VINJ INJECT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_SIGN OUT VDD VSS

Xbias VBP VBN VCP VCN VBK VBL VDD VSS bias
Xpix IN IN_GATE FB_OUT FB_IN VTH VINJ INJECT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_SIGN OUT
+ VBP VBN VCP VCN VBK VBL VDD VSS pixel

* bias lines, sized for the run across a 2x2 island
XWvbp VBP VSS cparasitic c=8f
XWvbn VBN VSS cparasitic c=8f
XWvcp VCP VSS cparasitic c=8f
XWvcn VCN VSS cparasitic c=8f
XWvbk VBK VSS cparasitic c=8f
XWvbl VBL VSS cparasitic c=8f

.ends channel
