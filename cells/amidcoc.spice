* amidcoc top level

.subckt amidcoc VDD VSS INP INN OUTP OUTN IBIAS GAIN0 GAIN1 GAIN2 HPSEL

* bias, VCM and power-up settle pulse
XBIAS VDD VSS IBIAS VCM IB_OTA IB_A2 IB_REP SETTLE amidcoc_bias

* gain decoder
XCTRL VDD VSS GAIN0 GAIN1 GAIN2 HPSEL T0 T1 T2 T3 T4 T5 S0 S1 S2 S3 S4 HI amidcoc_ctrl

* signal path
XGAIN VSS INP INN OUTP OUTN AIP AIN TP0 TP1 TP2 TP3 TP4 TP5 TN0 TN1 TN2 TN3 TN4 TN5
+ T0 T1 T2 T3 T4 T5 S0 S1 S2 S3 S4 amidcoc_gain_network
XOTA VDD VSS AIN AIP OUTP OUTN VCM IB_OTA amidcoc_ota

* offset cancellation loop
XCHAIN VSS OUTP OUTN XP XN VGC HI SETTLE amidcoc_rc_chain
XA2 VDD VSS XP XN AOP AON VCM IB_A2 amidcoc_dcoc_amp
XC0 XP XN AOP AON VSS amidcoc_c0
XRD VSS AOP AON TP0 TP1 TP2 TP3 TP4 TP5 TN0 TN1 TN2 TN3 TN4 TN5
+ T0 T1 T2 T3 T4 T5 amidcoc_rd_network

* chain gate bias
XREP VDD VSS VCM IB_REP VGC amidcoc_replica

* the wires between the cells, estimated (below)
XWIRES VSS VGC HI SETTLE AIP AIN OUTP OUTN AOP AON VCM amidcoc_wires

.ends amidcoc

* The wires between the cells. Every cell is drawn and extracted alone; the stage's top level is not
* drawn yet, so the lines that join the cells carry the estimated wire loads that the cells'
* schematics carried before they were drawn (the kit's cparasitic): the chains' gate line and its
* control lines, the OTA's inputs and outputs, A2's outputs into the Rd strings, and VCM to the OTA,
* A2 and the replica. The benches that repeat amidcoc's instance list instantiate it too.
.subckt amidcoc_wires VSS VGC HI SETTLE AIP AIN OUTP OUTN AOP AON VCM
XCWVGC VGC VSS cparasitic c=100f
XCWHI HI VSS cparasitic c=20f
XCWSET SETTLE VSS cparasitic c=50f
XCWAIP AIP VSS cparasitic c=30f
XCWAIN AIN VSS cparasitic c=30f
XCWOP OUTP VSS cparasitic c=40f
XCWON OUTN VSS cparasitic c=40f
XCWAOP AOP VSS cparasitic c=30f
XCWAON AON VSS cparasitic c=30f
XCWVCM VCM VSS cparasitic c=50f
.ends amidcoc_wires
