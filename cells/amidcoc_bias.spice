* amidcoc bias

.subckt amidcoc_bias VDD VSS IBIAS VCM IB_OTA IB_A2 IB_REP SETTLE

* reference input
* The input is a stacked diode pair, so the turn below can copy both gate voltages and give XMN1 the
* drain voltage of XMN0. The nMOS output conductance is high enough that an uncascoded copy runs 10
* to 20% high. IBIAS sits at 0.34 to 0.66 V.
* W/L of 16: 0.6 uA/sq, low Vgs for XMNC's headroom
XMN0 NB NB VSS VSS sg13_lv_nmos w=32u l=2u ng=4 ad=9.28p as=9.28p pd=66.3u ps=66.3u
* W/L of 16, low Vdsat for the cascode copy
XMNT IBIAS IBIAS NB VSS sg13_lv_nmos w=32u l=2u ng=4 ad=9.28p as=9.28p pd=66.3u ps=66.3u

* nMOS to pMOS turn
* copies of XMN0 and XMNT
XMN1 NC NB VSS VSS sg13_lv_nmos w=32u l=2u ng=4 ad=9.28p as=9.28p pd=66.3u ps=66.3u
XMNC PGATE IBIAS NC VSS sg13_lv_nmos w=32u l=2u ng=4 ad=9.28p as=9.28p pd=66.3u ps=66.3u
* W/L of 32: Vsg near 0.5 V at slow_cold leaves XMNC in saturation
XMP0 PGATE PGATE VDD VDD sg13_lv_pmos w=64u l=2u ng=8 ad=18.6p as=18.6p pd=132.6u ps=132.6u

* block bias outputs
* copies of XMP0, 10 uA each to the OTA, A2 and the replica
XMP1 IB_OTA PGATE VDD VDD sg13_lv_pmos w=64u l=2u ng=8 ad=18.6p as=18.6p pd=132.6u ps=132.6u
XMP2 IB_A2 PGATE VDD VDD sg13_lv_pmos w=64u l=2u ng=8 ad=18.6p as=18.6p pd=132.6u ps=132.6u
XMP3 IB_REP PGATE VDD VDD sg13_lv_pmos w=64u l=2u ng=8 ad=18.6p as=18.6p pd=132.6u ps=132.6u

* mid-supply divider
* 120 kOhm each, 5 uA at 1.2 V; two equal halves for an exact VDD/2
XRV1 VDD VCM VSS rppd w=1u l=464u b=0
XRV2 VCM VSS VSS rppd w=1u l=464u b=0
* 4 pF: 0.24 us with the divider, far below the CMFB loops' bandwidth
XCV VCM VSS cap_cmim w=52u l=52u

* settle timer
* RAMP follows VDD up through XCS during the supply ramp, then the sink discharges it. The delay
* therefore counts from the end of the ramp. XCS holds RAMP up only while VDD rises faster than
* 52 nA/2.1 pF, 25 mV/us, so the pulse collapses on slower ramps (an open item).
* 2.1 pF: 25 us from VDD to the trip point at 52 nA, less the charge taken during the ramp, so
* SETTLE falls 21 to 23 us after the ramp
XCS RAMP VDD cap_cmim w=37.4u l=37.4u
* one finger of XMP0: 1.25 uA
XMP4 TD PGATE VDD VDD sg13_lv_pmos w=8u l=2u ng=1 ad=2.32p as=2.32p pd=16.6u ps=16.6u
* The diode and the sink are both stacks of five 2 um long devices in 1 um fingers, 25 fingers
* against one, so the 1/25 ratio holds through the stack's body effect and in weak inversion.
XMD1 TD TD D1 VSS sg13_lv_nmos w=25u l=2u ng=25 ad=7.25p as=7.25p pd=64.5u ps=64.5u
XMD2 D1 TD D2 VSS sg13_lv_nmos w=25u l=2u ng=25 ad=7.25p as=7.25p pd=64.5u ps=64.5u
XMD3 D2 TD D3 VSS sg13_lv_nmos w=25u l=2u ng=25 ad=7.25p as=7.25p pd=64.5u ps=64.5u
XMD4 D3 TD D4 VSS sg13_lv_nmos w=25u l=2u ng=25 ad=7.25p as=7.25p pd=64.5u ps=64.5u
XMD5 D4 TD VSS VSS sg13_lv_nmos w=25u l=2u ng=25 ad=7.25p as=7.25p pd=64.5u ps=64.5u
XMS1 RAMP TD S1 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMS2 S1 TD S2 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMS3 S2 TD S3 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMS4 S3 TD S4 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMS5 S4 TD VSS VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* settle pulse driver
* No positive feedback: a snap-action pull-down on RAMP stalled ngspice's transient at the trip.
* long first inverter, a few uA of crowbar current while RAMP falls through its threshold
XMN2 TRIP RAMP VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMP5 TRIP RAMP VDD VDD sg13_lv_pmos w=0.6u l=2u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
* drives the settle bypass gates of both chains and their line
XMN3 SETTLE TRIP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMP6 SETTLE TRIP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* wire loads
XCP1 PGATE VSS cparasitic c=20f
XCP2 VCM VSS cparasitic c=50f
XCP3 SETTLE VSS cparasitic c=30f

.ends amidcoc_bias
