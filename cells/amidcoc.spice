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

.ends amidcoc
