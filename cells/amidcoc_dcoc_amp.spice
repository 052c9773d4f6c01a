* amidcoc DCOC amplifier

.subckt amidcoc_dcoc_amp VDD VSS VIP VIM VOP VOM VCM IBN

* bias input
* 10 uA at 0.5 uA/sq keeps every mirror output near weak inversion
XMB IBN IBN VSS VSS sg13_lv_nmos w=20u l=2u ng=2 ad=5.8p as=5.8p pd=41.2u ps=41.2u
* 2.5 uA for the pMOS bias
XMB2 PB IBN VSS VSS sg13_lv_nmos w=5u l=2u ng=1 ad=1.45p as=1.45p pd=10.6u ps=10.6u
XMPB PB PB VDD VDD sg13_lv_pmos w=5u l=2u ng=1 ad=1.45p as=1.45p pd=10.6u ps=10.6u

* input pair
* 80 um2 each for 0.62 mV sigma; W/L of 20 lowers Vgs for the range below VCM
XM1 D1C VIP TAIL VSS sg13_lv_nmos w=40u l=2u ng=4 ad=11.6p as=11.6p pd=82.3u ps=82.3u
XM2 D2C VIM TAIL VSS sg13_lv_nmos w=40u l=2u ng=4 ad=11.6p as=11.6p pd=82.3u ps=82.3u
* 10 uA for the pair and 2.5 uA for the cascode bias, copies of the bias diode
XM0 TAIL IBN VSS VSS sg13_lv_nmos w=20u l=2u ng=2 ad=5.8p as=5.8p pd=41.2u ps=41.2u
XM0B TAIL IBN VSS VSS sg13_lv_nmos w=5u l=2u ng=1 ad=1.45p as=1.45p pd=10.6u ps=10.6u

* tail takeover
* These take the tail current, split evenly, once X falls far below VCM (X near 0 V at power-up),
* so the first stage keeps its CM balance and the CMFB holds the outputs at VCM. Gate at the bias
* diode: 0.11 V below X at VCM - 0.1 V and slow_cold they carry under 2% of the tail.
XM11 D1C IBN TAIL VSS sg13_lv_nmos w=80u l=2u ng=8 ad=23.2p as=23.2p pd=164.6u ps=164.6u
XM12 D2C IBN TAIL VSS sg13_lv_nmos w=80u l=2u ng=8 ad=23.2p as=23.2p pd=164.6u ps=164.6u

* pair cascodes
* The cascode gate rides on the tail node, so the pair keeps 0.11 to 0.16 V across it over the input range.
XM1C D1 VCG D1C VSS sg13_lv_nmos w=40u l=2u ng=4 ad=11.6p as=11.6p pd=82.3u ps=82.3u
XM2C D2 VCG D2C VSS sg13_lv_nmos w=40u l=2u ng=4 ad=11.6p as=11.6p pd=82.3u ps=82.3u
* 2.5 uA at 1.25 uA/sq sets VCG one cascode Vgs plus the pair's Vds above the tail
XMD VCG VCG TAIL VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMPD VCG PB VDD VDD sg13_lv_pmos w=5u l=2u ng=1 ad=1.45p as=1.45p pd=10.6u ps=10.6u

* first stage bleed
* 1 uA each keeps the first stage under the CMFB's control when the input pair is off.
* W/L of 1 against the diode's 10, large for matching
XM5 D1C IBN VSS VSS sg13_lv_nmos w=8u l=8u ng=1 ad=2.32p as=2.32p pd=16.6u ps=16.6u
XM6 D2C IBN VSS VSS sg13_lv_nmos w=8u l=8u ng=1 ad=2.32p as=2.32p pd=16.6u ps=16.6u

* first stage loads
* 6 uA each from the CMFB mirror; 32 um2 for matching, W/L of 8 for a low Vdsat
XM3 D1P CMG VDD VDD sg13_lv_pmos w=32u l=2u ng=4 ad=9.28p as=9.28p pd=66.32u ps=66.32u
XM4 D2P CMG VDD VDD sg13_lv_pmos w=32u l=2u ng=4 ad=9.28p as=9.28p pd=66.32u ps=66.32u
* load cascodes in weak inversion, for headroom at fast corners
XM3C D1 PCAS D1P VDD sg13_lv_pmos w=40u l=1u ng=4 ad=11.6p as=11.6p pd=82.32u ps=82.32u
XM4C D2 PCAS D2P VDD sg13_lv_pmos w=40u l=1u ng=4 ad=11.6p as=11.6p pd=82.32u ps=82.32u
* 2.5 uA at 0.5 uA/sq puts PCAS a cascode Vsg plus about 0.2 V below VDD
XMPC PCAS PCAS VDD VDD sg13_lv_pmos w=3u l=4u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
XMB3 PCAS IBN VSS VSS sg13_lv_nmos w=5u l=2u ng=1 ad=1.45p as=1.45p pd=10.6u ps=10.6u

* output stages
* Vsg of 0.35 to 0.55 V leaves room for the load cascode above and the pair cascode below
XM7 VOP D1 VDD VDD sg13_lv_pmos w=32u l=0.5u ng=4 ad=9.28p as=9.28p pd=66.32u ps=66.32u
XM8 VOM D2 VDD VDD sg13_lv_pmos w=32u l=0.5u ng=4 ad=9.28p as=9.28p pd=66.32u ps=66.32u
* 25 uA sink covers 0.3 V into 16 kOhm of Rd at fast corners
XM9 VOP IBN VSS VSS sg13_lv_nmos w=44u l=2u ng=4 ad=12.8p as=12.8p pd=90.32u ps=90.32u
XM10 VOM IBN VSS VSS sg13_lv_nmos w=44u l=2u ng=4 ad=12.8p as=12.8p pd=90.32u ps=90.32u

* Miller compensation
* 2 pF for a crossover near 10 MHz, well below the output pole
XCC1 ZP VOP cap_cmim w=40.8u l=40.8u
XCC2 ZN VOM cap_cmim w=40.8u l=40.8u
* zero resistor near 1.5/gm of the output device
XRZ1 D1 ZP VSS rppd w=1u l=15u b=0
XRZ2 D2 ZN VSS rppd w=1u l=15u b=0

* output common-mode sense
* 400 kOhm each loads the outputs far less than Rd
XRS1 VOP CMS VSS rppd w=0.5u l=770u b=0
XRS2 VOM CMS VSS rppd w=0.5u l=770u b=0
XCS1 VOP CMS cap_cmim w=12u l=12u
XCS2 VOM CMS cap_cmim w=12u l=12u
* Small gate resistor: its two ends are where a bench breaks the CM loop.
XRG CMS CMSG VSS rppd w=1u l=4u b=0

* common-mode amplifier
* pair sized like the input pair's headroom at VCM
XMC1 CMG CMSG CTAIL VSS sg13_lv_nmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMC2 CMR VCM CTAIL VSS sg13_lv_nmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
* copies of the pair tail and both bleeds, so each side matches one first stage load
XMC0 CTAIL IBN VSS VSS sg13_lv_nmos w=10u l=2u ng=1 ad=2.9p as=2.9p pd=20.58u ps=20.58u
XMC5 CTAIL IBN VSS VSS sg13_lv_nmos w=8u l=8u ng=1 ad=2.32p as=2.32p pd=16.6u ps=16.6u
* 6 uA cascoded diodes, copies of the first stage loads and their cascodes
XMC3 CMGP CMG VDD VDD sg13_lv_pmos w=16u l=2u ng=2 ad=4.64p as=4.64p pd=33.16u ps=33.16u
XMC3C CMG PCAS CMGP VDD sg13_lv_pmos w=20u l=1u ng=2 ad=5.8p as=5.8p pd=41.16u ps=41.16u
XMC4 CMRP CMR VDD VDD sg13_lv_pmos w=16u l=2u ng=2 ad=4.64p as=4.64p pd=33.16u ps=33.16u
XMC4C CMR PCAS CMRP VDD sg13_lv_pmos w=20u l=1u ng=2 ad=5.8p as=5.8p pd=41.16u ps=41.16u

* wire loads
XCW1 D1 VSS cparasitic c=20f
XCW2 D2 VSS cparasitic c=20f
XCW3 VOP VSS cparasitic c=30f
XCW4 VOM VSS cparasitic c=30f

.ends amidcoc_dcoc_amp
