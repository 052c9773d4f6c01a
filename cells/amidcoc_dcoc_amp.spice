* amidcoc DCOC amplifier

.subckt amidcoc_dcoc_amp VDD VSS VIP VIM VOP VOM VCM IBN

* bias input
* 10 uA at 1 uA/sq, 10 um fingers; the nMOS copies below share its finger width and length
XMB IBN IBN VSS VSS sg13_lv_nmos w=20u l=2u ng=2 ad=5.8p as=5.8p pd=41.16u ps=41.16u
* 2.5 uA each into the pMOS bias diode and the pMOS cascode diode
XMB2 PBIAS IBN VSS VSS sg13_lv_nmos w=5u l=2u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
XMB3 CASCP IBN VSS VSS sg13_lv_nmos w=5u l=2u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
* same size as its copy XMPD
XMPB PBIAS PBIAS VDD VDD sg13_lv_pmos w=5u l=2u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u

* input pair
* 80 um2 each for 0.62 mV sigma; W/L of 20 keeps Vgs low for X down to VCM - 0.15 V
XM1 PAIRP VIP TAIL VSS sg13_lv_nmos w=40u l=2u ng=4 ad=11.6p as=11.6p pd=82.32u ps=82.32u
XM2 PAIRN VIM TAIL VSS sg13_lv_nmos w=40u l=2u ng=4 ad=11.6p as=11.6p pd=82.32u ps=82.32u
* 10 uA for the pair, 2.5 uA for the cascode bias diode that returns into the tail
XM0 TAIL IBN VSS VSS sg13_lv_nmos w=20u l=2u ng=2 ad=5.8p as=5.8p pd=41.16u ps=41.16u
XM0B TAIL IBN VSS VSS sg13_lv_nmos w=5u l=2u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u

* tail takeover
* These take the tail current, split evenly, when X falls far below VCM (X near 0 V at
* power-up), so the first stage stays balanced and the CMFB holds the outputs near VCM.
* Gate at the bias diode: at slow_cold with X at VCM - 0.1 V they carry 2.5% of the tail.
* twice the pair's W/L, so they carry the whole tail with the tail device near saturation
XM11 PAIRP IBN TAIL VSS sg13_lv_nmos w=80u l=2u ng=8 ad=23.2p as=23.2p pd=164.6u ps=164.6u
XM12 PAIRN IBN TAIL VSS sg13_lv_nmos w=80u l=2u ng=8 ad=23.2p as=23.2p pd=164.6u ps=164.6u

* pair cascodes
* The cascode gate rides on the tail node, so the pair keeps 0.10 to 0.16 V across it
* over the whole input range.
* W/L of 20 for a low Vgs, L of 2 um for output resistance
XM1C FIRSTP CASCN PAIRP VSS sg13_lv_nmos w=40u l=2u ng=4 ad=11.6p as=11.6p pd=82.32u ps=82.32u
XM2C FIRSTN CASCN PAIRN VSS sg13_lv_nmos w=40u l=2u ng=4 ad=11.6p as=11.6p pd=82.32u ps=82.32u
* 2.5 uA at 2.5 uA/sq: one cascode Vgs plus the pair's Vds above the tail
XMD CASCN CASCN TAIL VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
* copy of XMPB
XMPD CASCN PBIAS VDD VDD sg13_lv_pmos w=5u l=2u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u

* first stage loads
* 5 uA each, twice the CMFB diode; 64 um2 for matching, W/L of 16 for a low Vdsat
XM3 LOADP CMCTRL VDD VDD sg13_lv_pmos w=32u l=2u ng=4 ad=9.28p as=9.28p pd=66.32u ps=66.32u
XM4 LOADN CMCTRL VDD VDD sg13_lv_pmos w=32u l=2u ng=4 ad=9.28p as=9.28p pd=66.32u ps=66.32u
* weak inversion, so the cascode fits above the first stage output at fast_hot
XM3C FIRSTP CASCP LOADP VDD sg13_lv_pmos w=40u l=1u ng=4 ad=11.6p as=11.6p pd=82.32u ps=82.32u
XM4C FIRSTN CASCP LOADN VDD sg13_lv_pmos w=40u l=1u ng=4 ad=11.6p as=11.6p pd=82.32u ps=82.32u
* 2.5 uA at 3 uA/sq: a cascode Vsg below VDD plus 0.16 to 0.23 V for the loads
XMPC CASCP CASCP VDD VDD sg13_lv_pmos w=3u l=4u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u

* output stages
* W/L of 64: Vsg of 0.36 to 0.52 V leaves room for the load cascode above the first stage
* output and for the pair cascode below it
XM7 VOP FIRSTP VDD VDD sg13_lv_pmos w=32u l=0.5u ng=4 ad=9.28p as=9.28p pd=66.32u ps=66.32u
XM8 VOM FIRSTN VDD VDD sg13_lv_pmos w=32u l=0.5u ng=4 ad=9.28p as=9.28p pd=66.32u ps=66.32u
* 26 to 29 uA: covers 0.3 V into Rd_0, 14 kOhm at fast_cold, with 6 uA to spare
XM9 VOP IBN VSS VSS sg13_lv_nmos w=44u l=2u ng=4 ad=12.76p as=12.76p pd=90.32u ps=90.32u
XM10 VOM IBN VSS VSS sg13_lv_nmos w=44u l=2u ng=4 ad=12.76p as=12.76p pd=90.32u ps=90.32u

* Miller compensation
* 2.5 pF: 6 MHz crossover at typical, with margin to the output pole
* drawn as 2 x 2 units of 20.37 um (the generator stops at 30 um a side); four units give
* 2.5027 pF against 2.5035 pF for the one 40.8 um plate they replace (area and perimeter terms)
XCC1_0 ZEROP VOP cap_cmim w=20.37u l=20.37u
XCC1_1 ZEROP VOP cap_cmim w=20.37u l=20.37u
XCC1_2 ZEROP VOP cap_cmim w=20.37u l=20.37u
XCC1_3 ZEROP VOP cap_cmim w=20.37u l=20.37u
XCC2_0 ZERON VOM cap_cmim w=20.37u l=20.37u
XCC2_1 ZERON VOM cap_cmim w=20.37u l=20.37u
XCC2_2 ZERON VOM cap_cmim w=20.37u l=20.37u
XCC2_3 ZERON VOM cap_cmim w=20.37u l=20.37u
* 4 kOhm, about 2/gm of the output device, puts the zero in the left half plane
XRZ1 FIRSTP ZEROP VSS rppd w=1u l=15u b=0
XRZ2 FIRSTN ZERON VSS rppd w=1u l=15u b=0

* output common-mode sense
* 400 kOhm each, 25 times Rd_0, so the sense barely loads the outputs
XRS1 VOP SENSE VSS rppd w=0.5u l=770u b=0
XRS2 VOM SENSE VSS rppd w=0.5u l=770u b=0
* 0.22 pF each: bypasses the sense resistors above the CMFB crossover
XCS1 VOP SENSE cap_cmim w=12u l=12u
XCS2 VOM SENSE cap_cmim w=12u l=12u
* The two ends of this 1 kOhm gate resistor are where a bench breaks the CM loop.
XRG SENSE SENSEG VSS rppd w=1u l=4u b=0

* common-mode amplifier
* W/L of 2 at 2.5 uA: lower gm keeps the CM crossover below the diode pole
XMC1 CMCTRL SENSEG CMTAIL VSS sg13_lv_nmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMC2 CMREF VCM CMTAIL VSS sg13_lv_nmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
* 5 uA, half the pair tail, so each side balances half a first stage load
XMC0 CMTAIL IBN VSS VSS sg13_lv_nmos w=10u l=2u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u
* cascoded diodes, half of each first stage load and its cascode
XMC3 CMCTRLC CMCTRL VDD VDD sg13_lv_pmos w=16u l=2u ng=2 ad=4.64p as=4.64p pd=33.16u ps=33.16u
XMC3C CMCTRL CASCP CMCTRLC VDD sg13_lv_pmos w=20u l=1u ng=2 ad=5.8p as=5.8p pd=41.16u ps=41.16u
XMC4 CMREFC CMREF VDD VDD sg13_lv_pmos w=16u l=2u ng=2 ad=4.64p as=4.64p pd=33.16u ps=33.16u
XMC4C CMREF CASCP CMREFC VDD sg13_lv_pmos w=20u l=1u ng=2 ad=5.8p as=5.8p pd=41.16u ps=41.16u

.ends amidcoc_dcoc_amp
