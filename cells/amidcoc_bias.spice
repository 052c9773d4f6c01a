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
* 4 pF: 0.24 us with the divider, far below the CMFB loops' bandwidth; four units of 26 um a side
* (the kit's generator stops at 30 um), drawn as a 2 x 2 block
XCV1 VCM VSS cap_cmim w=26u l=26u
XCV2 VCM VSS cap_cmim w=26u l=26u
XCV3 VCM VSS cap_cmim w=26u l=26u
XCV4 VCM VSS cap_cmim w=26u l=26u

* settle timer
* RAMP follows VDD up through XCS and XMPK until the slope detector below works, and XMPU holds it
* at VDD while the detector sees VDD rise, down to well under the 1.08 mV/us of a 1 ms ramp; then the
* sink discharges it, so the delay counts from the end of the ramp for every ramp from 10 us to 1 ms.
* 1.66 pF: about 21 us from VDD to the trip point at 52 nA, after the detector's release of 5 to
* 12 us; four units of 16.65 um a side, the area of the 33.3 um plate, drawn as a 2 x 2 block
XCS1 RAMP VDD cap_cmim w=16.65u l=16.65u
XCS2 RAMP VDD cap_cmim w=16.65u l=16.65u
XCS3 RAMP VDD cap_cmim w=16.65u l=16.65u
XCS4 RAMP VDD cap_cmim w=16.65u l=16.65u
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
XMS5 S4 TD S5 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* sink enable, off until AL rises; at the foot of the stack, where the current that its gate, at
* VDD, puts into the channel (about 4 nA/um2 at ff and 85 C) flows to VSS and not into RAMP
XMSG S5 AL VSS VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* slope detector bias
* a second 1/25 copy of the diode stack, 50 nA, the same stack as the sink
XMQ1 PS TD Q1 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMQ2 Q1 TD Q2 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMQ3 Q2 TD Q3 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMQ4 Q3 TD Q4 VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMQ5 Q4 TD VSS VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* 32 fingers of 1 um at 1.6 to 1.8 nA each; only pMOS copy the nA currents, since an lv nMOS at a
* few nA sits near Vgs = 0 at ff and 85 C and its copies run up to half as much again with their
* drains
XMPS PS PS VDD VDD sg13_lv_pmos w=32u l=2u ng=32 ad=9.28p as=9.28p pd=82.6u ps=82.6u
* one finger: the detector's standing current IP into X
XMPB X PS VDD VDD sg13_lv_pmos w=1u l=2u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* eight fingers: 8 IP into the five fingers of the reference diode, 1.6 IP each, the threshold,
* which with XMC4's offset sits about halfway, in log, between IP and a 1 ms ramp
XMPR DR PS VDD VDD sg13_lv_pmos w=8u l=2u ng=8 ad=2.32p as=2.32p pd=20.6u ps=20.6u
* Fingers of W/L 1/4 on PGATE, 90 to 110 nA each over the corners; none needs an exact value.
* four for the regulation amplifier: its speed sets how fast X recovers after the ramp
XMPA A PGATE VDD VDD sg13_lv_pmos w=4u l=4u ng=4 ad=1.16p as=1.16p pd=10.3u ps=10.3u
* one for the comparator's tail
XMPT CT PGATE VDD VDD sg13_lv_pmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* one for SLOW's pull-up, SLOW high at DC
XMPI SLOW PGATE VDD VDD sg13_lv_pmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* slope detector
* XCD's current CD dVDD/dt enters X, which XM1 and XMA hold at a fixed voltage (a regulated common
* gate), so X moves little and recovers within 1 to 6 us of the end of the ramp. XM1 passes IP plus
* the slope current into the diode XMED; the comparator sets SLOW low while that current, averaged
* by XCF, is above the 1.6 IP a finger of the matched diode XMER. Every node carries a current at
* DC: XMED carries IP, D sits below DR by n kT/q ln(1.6), 12 to 18 mV, plus XMC4's 5 to 7 mV of
* offset, and SLOW is high. A 1 ms ramp adds 3.9 to 4.8 nA, 2.3 to 2.8 IP, and puts D 19 to 27 mV
* above DR, less that offset.
* 4 pF: a 1 ms ramp's slope current well over IP, which sits well above the nodes' leakage; four
* units of 26 um a side, drawn as a 2 x 2 block
XCD1 X VDD cap_cmim w=26u l=26u
XCD2 X VDD cap_cmim w=26u l=26u
XCD3 X VDD cap_cmim w=26u l=26u
XCD4 X VDD cap_cmim w=26u l=26u
* common gate, body on its source: W/L of 4 in weak inversion, the widest that still draws under
* IP at Vsg = 0 at fast_hot
XM1 D A X X sg13_lv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
* regulation amplifier: W/L of 1/32 at 400 nA, a high Vgs that leaves 0.2 V or more on its drain;
* its source on the diode XMAS sets X at two Vgs, 0.56 to 0.82 V. A can fall about 0.15 V before
* XMA leaves saturation, room for XM1's Vsg on the slow ramps; on fast ones X rises by tens of mV,
* XMA's gain drops (which keeps the loop stable at the larger XM1 current) and XCS holds RAMP.
XMA A X AS VSS sg13_lv_nmos w=1u l=32u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* level shift, W/L of 4: a low Vgs keeps X low, so that the detector works from VDD = 0.9 V
XMAS AS AS VSS VSS sg13_lv_nmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
* sensing and reference diodes, equal fingers, so D - DR is n kT/q ln((IP + slope)/1.6 IP) whatever
* the corner does to an lv nMOS at nA; 4 um2 for matching
XMED D D VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
* averaging cap on D: with XMED at IP it makes a low-pass of 10 to 15 us, so the comparator sees
* the mean of XM1's current. X's charge balance holds that mean at IP under any ripple of the supply
* (its mean slope is zero), while a 1 ms ramp lifts it by 2.3 to 2.8 IP; a 2 mV rise of the supply,
* however fast, puts at most 8 fC through XM1, which with XCF's own coupling moves D by at most
* 15 mV, less than the 17 to 25 mV to the trip point. To VSS, XMED's own reference, so that the
* supply's ramp puts no current into D (design notes). One unit of 15.5 x 25.8 um, about 0.6 pF,
* the shape of the room beside XCS
XCF D VSS cap_cmim w=15.5u l=25.8u
* five fingers of XMED at 8 IP, so DR stays put while the comparator swings
XMER DR DR VSS VSS sg13_lv_nmos w=2.5u l=8u ng=5 ad=0.725p as=0.725p pd=7.9u ps=7.9u
* comparator: pMOS pair for inputs near VSS, W/L of 2 in weak inversion; 2 um2, a small load on D
XMC1 CM D CT CT sg13_lv_pmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMC2 O DR CT CT sg13_lv_pmos w=2u l=1u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
* mirror load, W/L of 1/8 at 50 nA, dense enough that the copy barely moves with O
XMC3 CM CM VSS VSS sg13_lv_nmos w=1u l=8u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* 20% wider, 5 to 7 mV of offset towards SLOW high: with D and DR both near VSS, as under the
* operating point's gmin steps, O goes low rather than anywhere
XMC4 O CM VSS VSS sg13_lv_nmos w=1.2u l=8u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
* O rises only to CT, 0.25 to 0.65 V: a short nMOS, which beats XMPI's 100 nA at fast_hot with O at
* 0.22 V and leaks 18 nA with O at 0.05 V there
XMI SLOW O VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
* disarm: once the pulse has ended TRIP holds O at VSS against the comparator's 50 nA, so ripple and
* steps of the supply after power-up leave SLOW high and RAMP discharged. A switch in series with
* XMI left a node that floated after the pulse, and the stage's transient stopped there at ss,
* 1.32 V, -40 C. 2 um long: it leaks well under that 50 nA at ff and 85 C.
XMOC O TRIP VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
* SLOW low while VDD rises: holds RAMP at VDD against the 52 nA sink with a wide margin
XMPU RAMP SLOW RG VDD sg13_lv_pmos w=0.5u l=1u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
* passes only while XMA holds A down, that is while X is regulated: when the detector's nA nodes
* collapse, as under the operating point's gmin steps, it keeps XMPU from setting SETTLE (without it
* the stage's operating point failed in startup at fast_cold and slow_cold); 1 um long, fully on with
* A 0.5 V below VDD
XMPG RG A VDD VDD sg13_lv_pmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* power-on level
* AL rises once the detector regulates X (XMPG2, a copy of XMPG) and then stays high through the
* hold path for as long as VDD/2 exceeds XMPF1's Vsg at the current of XMAL, so a supply step that
* unsettles the detector leaves it high. A dip of the supply to that level, 0.4 V (fast_hot) to
* 0.8 V (slow_cold) for 20 us, lets XMAL pull AL down, XMPK pulls RAMP up, and the pulse fires
* again as the supply comes back.
* Until AL rises XMPK holds RAMP at VDD and XMSG keeps the sink off, so SETTLE does not drop out
* while the detector is still dead on a slow ramp.
XMPG2 AL A VDD VDD sg13_lv_pmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* 1/8 on TD: about 60 nA
XMAL AL TD VSS VSS sg13_lv_nmos w=1u l=8u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* hold path, on while RAMP is discharged; W/L of 4 on VCM sets the level
XMPF1 F VCM VDD VDD sg13_lv_pmos w=4u l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMPF2 AL RAMP F VDD sg13_lv_pmos w=1u l=1u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* 8 um long: off with AL a few mV below VDD, and still well above the leakage of RAMP below AL's rise
XMPK RAMP AL VDD VDD sg13_lv_pmos w=1u l=8u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* holds AL at VSS while the supply ramps up: XMPK's gate, about 0.1 pF, couples VDD into AL before
* XMAL works (0.35 V at ss, 1.32 V, -40 C without it, 0.04 V with it), and the set's edge as the
* detector wakes stays slow enough for a transient to follow. 12 um a side, about 0.2 pF; AL on
* the bottom plate, the top plate on VSS (design notes)
XCAL VSS AL cap_cmim w=12u l=12u

* settle pulse driver
* No positive feedback: a snap-action pull-down on RAMP stalled ngspice's transient at the trip.
* long first inverter, a few uA of crowbar current while RAMP falls through its threshold
XMN2 TRIP RAMP VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMP5 TRIP RAMP VDD VDD sg13_lv_pmos w=0.6u l=2u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
* drives the settle bypass gates of both chains and their line
XMN3 SETTLE TRIP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMP6 SETTLE TRIP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

.ends amidcoc_bias
