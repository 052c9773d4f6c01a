* amidcoc gain network

.subckt amidcoc_gain_network VSS INP INN OUTP OUTN AIP AIN TP0 TP1 TP2 TP3 TP4 TP5
+ TN0 TN1 TN2 TN3 TN4 TN5 T0 T1 T2 T3 T4 T5 S0 S1 S2 S3 S4

* P string, 32 kOhm from INP to OUTP
* rppd w=2u: 129.22 Ohm per um plus 35.1 Ohm of heads, so l = (R - 35.1)/129.22
XRP5 INP TP5 VSS rppd w=2u l=7.319u b=0
* Ra_5 = 980.9 Ohm, 30 dB
XRP4 TP5 TP4 VSS rppd w=2u l=6.835u b=0
* 918.3 Ohm, Ra_4 = 1899.2
XRP3 TP4 TP3 VSS rppd w=2u l=12.721u b=0
* 1678.9 Ohm, Ra_3 = 3578.1
XRP2 TP3 TP2 VSS rppd w=2u l=21.754u b=0
* 2846.2 Ohm, Ra_2 = 6424.3
XRP1 TP2 TP1 VSS rppd w=2u l=32.689u b=0
* 4259.2 Ohm, Ra_1 = 10683.5
XRP0 TP1 TP0 VSS rppd w=2u l=40.871u b=0
* 5316.5 Ohm, Ra_0 = 16000
XRPF TP0 OUTP VSS rppd w=2u l=123.548u b=0
* 16000 Ohm to the output

* N string, same as P
XRN5 INN TN5 VSS rppd w=2u l=7.319u b=0
XRN4 TN5 TN4 VSS rppd w=2u l=6.835u b=0
XRN3 TN4 TN3 VSS rppd w=2u l=12.721u b=0
XRN2 TN3 TN2 VSS rppd w=2u l=21.754u b=0
XRN1 TN2 TN1 VSS rppd w=2u l=32.689u b=0
XRN0 TN1 TN0 VSS rppd w=2u l=40.871u b=0
XRNF TN0 OUTN VSS rppd w=2u l=123.548u b=0

* tap switches
* W/L = 40 at L = 1 um: 219 Ohm typical (measured, op at VCM), 400 Ohm at slow_hot (the worst
* corner), under 500 Ohm. With the shunts on the OTA side they carry the shunt's error current too,
* so their resistance enters the feedback factor (below), never the gain at DC: the OTA's inputs
* sit at the virtual ground, so no signal current flows through the shunt and the tap switch.
XMTP0 TP0 T0 AIP VSS sg13_lv_nmos w=40u l=1u ng=4 ad=12p as=12p pd=81u ps=81u
XMTP1 TP1 T1 AIP VSS sg13_lv_nmos w=40u l=1u ng=4 ad=12p as=12p pd=81u ps=81u
XMTP2 TP2 T2 AIP VSS sg13_lv_nmos w=40u l=1u ng=4 ad=12p as=12p pd=81u ps=81u
XMTP3 TP3 T3 AIP VSS sg13_lv_nmos w=40u l=1u ng=4 ad=12p as=12p pd=81u ps=81u
XMTP4 TP4 T4 AIP VSS sg13_lv_nmos w=40u l=1u ng=4 ad=12p as=12p pd=81u ps=81u
XMTP5 TP5 T5 AIP VSS sg13_lv_nmos w=40u l=1u ng=4 ad=12p as=12p pd=81u ps=81u
XMTN0 TN0 T0 AIN VSS sg13_lv_nmos w=40u l=1u ng=4 ad=12p as=12p pd=81u ps=81u
XMTN1 TN1 T1 AIN VSS sg13_lv_nmos w=40u l=1u ng=4 ad=12p as=12p pd=81u ps=81u
XMTN2 TN2 T2 AIN VSS sg13_lv_nmos w=40u l=1u ng=4 ad=12p as=12p pd=81u ps=81u
XMTN3 TN3 T3 AIN VSS sg13_lv_nmos w=40u l=1u ng=4 ad=12p as=12p pd=81u ps=81u
XMTN4 TN4 T4 AIN VSS sg13_lv_nmos w=40u l=1u ng=4 ad=12p as=12p pd=81u ps=81u
XMTN5 TN5 T5 AIN VSS sg13_lv_nmos w=40u l=1u ng=4 ad=12p as=12p pd=81u ps=81u

* differential shunts
* Each shunt sits across the OTA's inputs AIP and AIN, on the OTA side of the tap switches, so that
* a cross-fade of two taps (the two-stage chain) sees no T-network of string, shunt and string
* (review of the chain's plan, finding 1). Half-circuit at code k: the tap node is a source of
* R_th = (Ra_k + 500 Ohm) || Rb_k, then the tap switch (219 Ohm typical), then R_sh,k/2 to VCM.
* Before, R_sh,k/2 sat at the tap node itself; the same feedback factor, 0.0456 at every code (the
* 30 dB value), now needs R_sh,k/2 larger by the factor 1 + 219 Ohm/R_th. Each half is that less
* half the shunt switch's typical Ron, at 129.22 Ohm per um plus 35.1 Ohm of heads. At slow_hot the
* tap switch's 388 Ohm (against strings about 8% higher) lowers the factor by about 1.5% at code 0
* to 2.2% at code 4: a little more phase margin, and a bandwidth still above 30 dB's, which has no
* shunt. The switch sits at the shunt's middle, at VCM, and is
* at most 10% of R_sh at slow_hot.
XRSP0 AIP SMP0 VSS rppd w=2u l=5.803u b=0
* R_th = 8109 Ohm: R_sh0/2 = 801.4 -> 821.7 Ohm, half 785.0 Ohm (less 73.3/2)
XMS0 SMP0 S0 SMN0 VSS sg13_lv_nmos w=120u l=1u ng=12 ad=36p as=36p pd=242u ps=242u
* W/L = 120: 73 Ohm typical, 132 Ohm at slow_hot
XRSN0 SMN0 AIN VSS rppd w=2u l=5.803u b=0
XRSP1 AIP SMP1 VSS rppd w=2u l=8.232u b=0
* R_th = 7326 Ohm: R_sh1/2 = 1120.2 -> 1151.2 Ohm, half 1098.8 Ohm (less 104.8/2)
XMS1 SMP1 S1 SMN1 VSS sg13_lv_nmos w=84u l=1u ng=8 ad=25.2p as=25.2p pd=170u ps=170u
* W/L = 84: 104 Ohm typical, 189 Ohm at slow_hot
XRSN1 SMN1 AIN VSS rppd w=2u l=8.232u b=0
XRSP2 AIP SMP2 VSS rppd w=2u l=11.098u b=0
* R_th = 5452 Ohm: R_sh2/2 = 1483.3 -> 1537.9 Ohm, half 1469.2 Ohm (less 137.5/2)
XMS2 SMP2 S2 SMN2 VSS sg13_lv_nmos w=64u l=1u ng=8 ad=19.2p as=19.2p pd=130u ps=130u
* W/L = 64: 137 Ohm typical, 248 Ohm at slow_hot
XRSN2 SMN2 AIN VSS rppd w=2u l=11.098u b=0
XRSP3 AIP SMP3 VSS rppd w=2u l=15.754u b=0
* R_th = 3550 Ohm: R_sh3/2 = 2035.0 -> 2162.5 Ohm, half 2070.8 Ohm (less 183.3/2)
XMS3 SMP3 S3 SMN3 VSS sg13_lv_nmos w=48u l=1u ng=4 ad=14.4p as=14.4p pd=97u ps=97u
* W/L = 48: 183 Ohm typical, 330 Ohm at slow_hot
XRSN3 SMN3 AIN VSS rppd w=2u l=15.754u b=0
XRSP4 AIP SMP4 VSS rppd w=2u l=29.04u b=0
* R_th = 2216 Ohm: R_sh4/2 = 3587.8 -> 3944.7 Ohm, half 3787.6 Ohm (less 314.3/2)
XMS4 SMP4 S4 SMN4 VSS sg13_lv_nmos w=28u l=1u ng=4 ad=8.4p as=8.4p pd=57u ps=57u
* W/L = 28: 313 Ohm typical, 566 Ohm at slow_hot
XRSN4 SMN4 AIN VSS rppd w=2u l=29.04u b=0

* wire loads: the lines at the cell's pins (AIP, AIN, OUTP, OUTN) are estimated in amidcoc_wires
* (cells/amidcoc.spice), with the other lines between the cells

.ends amidcoc_gain_network
