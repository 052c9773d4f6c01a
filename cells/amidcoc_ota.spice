* amidcoc main OTA

.subckt amidcoc_ota VDD VSS VIP VIM VOP VOM VCM IBN

* bias input
* 10 uA at 2 uA/sq; the tail, sink and CMFB copies are whole numbers of this 5 um finger, because
* the copy ratio moves by 20% between finger widths at this density
XMB IBN IBN VSS VSS sg13_lv_nmos w=5u l=1u ng=1 ad=1.45p as=1.45p pd=10.6u ps=10.6u

* booster bias
* 2.5 uA into the pMOS diode whose copies load the boosters
XMGS BOOSTB IBN VSS VSS sg13_lv_nmos w=2.5u l=2u ng=1 ad=0.725p as=0.725p pd=5.58u ps=5.58u
XMGD BOOSTB BOOSTB VDD VDD sg13_lv_pmos w=2.5u l=2u ng=1 ad=0.725p as=0.725p pd=5.58u ps=5.58u

* pMOS cascode bias
* about 5 uA into a high-density diode
XMBP VPC IBN VSS VSS sg13_lv_nmos w=2.5u l=1u ng=1 ad=0.725p as=0.725p pd=5.58u ps=5.58u
* W/L of 0.8, so VPC sits about a saturation voltage below the cascodes' gate need
XMPD VPC VPC VDD VDD sg13_lv_pmos w=0.8u l=1u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u

* sink cascode bias
* A copy of the sink cascode's Vgs above 0.15 V of rppd, so the sinks keep that much drain voltage.
* 100 kOhm from VDD, about 5 uA
XRSB VDD VSC VSS rppd w=0.5u l=195.7u b=0
* 2 uA/sq at 5 uA, the cascodes' density
XMSD VSC VSC SCR VSS sg13_lv_nmos w=2.5u l=1u ng=1 ad=0.725p as=0.725p pd=5.58u ps=5.58u
* 30 kOhm
XRSC SCR VSS VSS rppd w=0.5u l=58.6u b=0

* input pair and tail
* 230 uA, 23 units, for the pair and its two reference fingers
XMT TAIL IBN VSS VSS sg13_lv_nmos w=115u l=1u ng=23 ad=33.4p as=33.4p pd=243.3u ps=243.3u
* 16 fingers of 7 um at 1 uA/sq: gm near 1.9 mS. Fingers of 10 um gave a 25 mV lower Vgs, which
* the tail did not need (60 mV over its Vdsat at the slow corners) and which the cascodes above
* lacked; the narrower fingers move those 25 mV from the tail to the cascodes.
XM1 CASP VIP TAIL VSS sg13_lv_nmos w=112u l=1u ng=16 ad=32.48p as=32.48p pd=233.3u ps=233.3u
XM2 CASN VIM TAIL VSS sg13_lv_nmos w=112u l=1u ng=16 ad=32.48p as=32.48p pd=233.3u ps=233.3u

* nMOS cascodes
* 1 uA/sq, low saturation voltage
XMCP FIRSTP BOOSTP CASP VSS sg13_lv_nmos w=120u l=1u ng=16 ad=34.8p as=34.8p pd=249.3u ps=249.3u
XMCN FIRSTN BOOSTN CASN VSS sg13_lv_nmos w=120u l=1u ng=16 ad=34.8p as=34.8p pd=249.3u ps=249.3u

* cascode boosters
* Each booster holds its pair drain one Vgs above the tail and drives its cascode gate, which
* multiplies the cascode's output resistance by its own gain of 20 to 50. That Vgs runs from
* 0.12 V at fast_hot to 0.28 V at slow_cold, so the pair or the cascode there sits slightly below
* saturation; the boost keeps the gain above 75 dB regardless.
* near 0.08 uA/sq, for a Vgs near 0.2 V, the pair's drain voltage
XMGP BOOSTP CASP TAIL VSS sg13_lv_nmos w=10u l=1u ng=1 ad=2.9p as=2.9p pd=20.6u ps=20.6u
XMGN BOOSTN CASN TAIL VSS sg13_lv_nmos w=10u l=1u ng=1 ad=2.9p as=2.9p pd=20.6u ps=20.6u
* a fifth of XMGD, near 0.8 uA
XMGLP BOOSTP BOOSTB VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMGLN BOOSTN BOOSTB VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* pMOS cascodes
* 0.5 uA/sq for a low saturation voltage
XMPCP FIRSTP VPC LOADP VDD sg13_lv_pmos w=112u l=0.5u ng=16 ad=32.5p as=32.5p pd=233.3u ps=233.3u
XMPCN FIRSTN VPC LOADN VDD sg13_lv_pmos w=112u l=0.5u ng=16 ad=32.5p as=32.5p pd=233.3u ps=233.3u

* loads under CMFB control
* 1 uA/sq at L of 0.5 um: a small gate capacitance on GATE for the CMFB loop
XMLP LOADP GATE VDD VDD sg13_lv_pmos w=54.4u l=0.5u ng=16 ad=15.8p as=15.8p pd=118u ps=118u
XMLN LOADN GATE VDD VDD sg13_lv_pmos w=54.4u l=0.5u ng=16 ad=15.8p as=15.8p pd=118u ps=118u

* load reference
* A seventeenth finger of each pair device and its cascode, drains joined. Their sum carries the
* first stage's common-mode current and no differential signal, and the cascoded diode turns it
* into the load gate voltage. With the CMFB pair balanced the loads then carry exactly the
* pair's current, and a starved pair starves its own loads.
* one pair finger each
XMRP REFC VIP TAIL VSS sg13_lv_nmos w=7u l=1u ng=1 ad=2.03p as=2.03p pd=14.6u ps=14.6u
XMRN REFC VIM TAIL VSS sg13_lv_nmos w=7u l=1u ng=1 ad=2.03p as=2.03p pd=14.6u ps=14.6u
* two cascode fingers, boosted like the main ones so that REFC sits at the pair drain voltage
XMRC GATE BOOSTR REFC VSS sg13_lv_nmos w=15u l=1u ng=2 ad=4.35p as=4.35p pd=31.2u ps=31.2u
XMGR BOOSTR REFC TAIL VSS sg13_lv_nmos w=10u l=1u ng=1 ad=2.9p as=2.9p pd=20.6u ps=20.6u
XMGLR BOOSTR BOOSTB VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
* two fingers each of a pMOS cascode and a load: an eighth of one side
XMPGC GATE VPC LOADREF VDD sg13_lv_pmos w=14u l=0.5u ng=2 ad=4.06p as=4.06p pd=29.2u ps=29.2u
XMPG LOADREF GATE VDD VDD sg13_lv_pmos w=6.8u l=0.5u ng=2 ad=1.97p as=1.97p pd=14.8u ps=14.8u

* pull-down bleeds
* With both outputs near VSS the pair and its reference starve, the CMFB turns the loads off, and
* the bleeds pull the first stage down through the cascodes, which lifts the outputs.
* Each side's bleed is eight fingers of the reference's bleed, the loads' copy ratio, so the loads
* carry the bleed current exactly. Their drains follow the input common mode with the tail, and
* at L of 12 um and equal geometry their output conductances cancel too: with 1 um bleeds the
* extra pull-down gave the first stage a common-mode gain of -1.4 from the input common mode, which
* the feedback strings closed into a positive common-mode loop of gain near 10.
XMBLP CASP IBN VSS VSS sg13_lv_nmos w=8u l=12u ng=8 ad=2.32p as=2.32p pd=20.64u ps=20.64u
XMBLN CASN IBN VSS VSS sg13_lv_nmos w=8u l=12u ng=8 ad=2.32p as=2.32p pd=20.64u ps=20.64u
* one finger, an eighth of a side's bleed, so the loads also carry the bleed current
XMBLR REFC IBN VSS VSS sg13_lv_nmos w=1u l=12u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* output stage
* 100 uA at 1 uA/sq
XMOP VOP FIRSTP VDD VDD sg13_lv_pmos w=50u l=0.5u ng=6 ad=14.5p as=14.5p pd=103.5u ps=103.5u
XMON VOM FIRSTN VDD VDD sg13_lv_pmos w=50u l=0.5u ng=6 ad=14.5p as=14.5p pd=103.5u ps=103.5u
* sink cascodes, 2 uA/sq
XMQP VOP VSC SINKP VSS sg13_lv_nmos w=50u l=1u ng=10 ad=14.5p as=14.5p pd=105.8u ps=105.8u
XMQN VOM VSC SINKN VSS sg13_lv_nmos w=50u l=1u ng=10 ad=14.5p as=14.5p pd=105.8u ps=105.8u
* 100 uA, 10 units
XMSP SINKP IBN VSS VSS sg13_lv_nmos w=50u l=1u ng=10 ad=14.5p as=14.5p pd=105.8u ps=105.8u
XMSN SINKN IBN VSS VSS sg13_lv_nmos w=50u l=1u ng=10 ad=14.5p as=14.5p pd=105.8u ps=105.8u

* Miller compensation
* 1.2 kOhm, near 1/gm of the output device
XRZP FIRSTP ZEROP VSS rppd w=2u l=9.0u b=0
XRZN FIRSTN ZERON VSS rppd w=2u l=9.0u b=0
* 1.9 pF: GBW above 100 MHz at slow_hot; bottom plate on the output
* drawn as 2 x 2 units of 17.725 um (the generator stops at 30 um a side); four units give
* 1896.4 fF against 1896.1 fF for the one 35.5 um plate they replace (area and perimeter terms)
XCMP_0 ZEROP VOP cap_cmim w=17.725u l=17.725u
XCMP_1 ZEROP VOP cap_cmim w=17.725u l=17.725u
XCMP_2 ZEROP VOP cap_cmim w=17.725u l=17.725u
XCMP_3 ZEROP VOP cap_cmim w=17.725u l=17.725u
XCMN_0 ZERON VOM cap_cmim w=17.725u l=17.725u
XCMN_1 ZERON VOM cap_cmim w=17.725u l=17.725u
XCMN_2 ZERON VOM cap_cmim w=17.725u l=17.725u
XCMN_3 ZERON VOM cap_cmim w=17.725u l=17.725u

* output common-mode sense
* 200 kOhm each from the outputs, twenty times the output load
XRSP VOP SENSE VSS rppd w=0.5u l=391.5u b=0
XRSN VOM SENSE VSS rppd w=0.5u l=391.5u b=0
* 0.1 pF each keeps the sense flat against the pair's gate
XCSP SENSE VOP cap_cmim w=8.1u l=8.1u
XCSN SENSE VOM cap_cmim w=8.1u l=8.1u

* CMFB amplifier
* GATE takes the difference of the two drain currents, so the pair's common-mode response
* cancels. VCM drives one gate only and sees no DC or signal current.
* 10 uA each, split tails
XMCTS SENSET IBN VSS VSS sg13_lv_nmos w=5u l=1u ng=1 ad=1.45p as=1.45p pd=10.6u ps=10.6u
XMCTR REFT IBN VSS VSS sg13_lv_nmos w=5u l=1u ng=1 ad=1.45p as=1.45p pd=10.6u ps=10.6u
* 160 kOhm sets the loop's transconductance near 12 uS, for a crossover under 10 MHz
XRDG SENSET REFT VSS rppd w=0.5u l=313u b=0
* 2 kOhm gate resistor, the point where a testbench can break the CMFB loop: a source across it
* splits SENSE from the pair's gate, and its pole sits near 1 GHz
XRSG SENSE SENSEG VSS rppd w=1u l=7.6u b=0
* 0.3 uA/sq, large for a low offset
XMCS GATE SENSEG SENSET VSS sg13_lv_nmos w=16u l=2u ng=2 ad=4.64p as=4.64p pd=33.2u ps=33.2u
XMCR REFD VCM REFT VSS sg13_lv_nmos w=16u l=2u ng=2 ad=4.64p as=4.64p pd=33.2u ps=33.2u
* reference side diode and its copy into GATE, at the loads' density for equal drain voltages
XMPR REFD REFD VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.45p as=1.45p pd=10.6u ps=10.6u
XMPM GATE REFD VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.45p as=1.45p pd=10.6u ps=10.6u

* slow common-mode path
* A high-gain integrating path in parallel with the degenerated pair: at DC it corrects the
* first stage's common-mode current error with a small output common-mode error, and it rolls off
* below the common-mode loop's crossover, where the fast pair alone sets the loop. That error is
* mostly the mismatch of the CMFB tails, of the CMFB mirror, of the reference fingers and of the
* load diode; its sigma is 0.41 to 0.65 uA at GATE over the corners. The slow source XMSLS stands
* at 3.5 to 5 uA against the sink XMSLK, so the path can take 3.7 uA off GATE and add 2.9 uA
* before SLOWO leaves its range, at least 6.6 sigma each way at every corner (design notes, the
* slow path's range).
* 1 MOhm hides the slow pair's gate capacitance from SENSEG
XRSL SENSEG SLOWG VSS rppd w=0.5u l=1957u b=0
* 140 to 170 nA: with the slow source's 30 uS the path's reach stays near that of the 14 uS
* source and 400 nA tail it replaces, and SLOWO slews at 0.06 V/us
XMSLT SLOWT IBN VSS VSS sg13_lv_nmos w=0.5u l=12u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
* deep weak inversion, large for a low offset and a low Vgs at slow_cold
XMSLA SLOWD SLOWG SLOWT VSS sg13_lv_nmos w=20u l=4u ng=2 ad=5.8p as=5.8p pd=41.2u ps=41.2u
XMSLB SLOWO VCM SLOWT VSS sg13_lv_nmos w=20u l=4u ng=2 ad=5.8p as=5.8p pd=41.2u ps=41.2u
* long mirror: a low transconductance for a small offset share; narrow, so that its diode sits
* within 45 mV of SLOWO and the output common mode within 1 mV of VCM at the five corners
XMSLD SLOWD SLOWD VDD VDD sg13_lv_pmos w=0.5u l=8u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMSLM SLOWO SLOWD VDD VDD sg13_lv_pmos w=0.5u l=8u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
* 2.5 pF puts the slow path's reach under a tenth of the loop's crossover
* drawn as 2 x 2 units of 20.37 um; four units give 2502.7 fF against 2503.5 fF for one 40.8 um plate
XCSL_0 SLOWO VDD cap_cmim w=20.37u l=20.37u
XCSL_1 SLOWO VDD cap_cmim w=20.37u l=20.37u
XCSL_2 SLOWO VDD cap_cmim w=20.37u l=20.37u
XCSL_3 SLOWO VDD cap_cmim w=20.37u l=20.37u
* source into GATE: wide (seven 3 um fingers), for a low Vsg that leaves SLOWO room above the slow
* pair's tail, and degenerated by 8 kOhm to about 30 uS
XRSLS SLOWL SLOWS VSS rppd w=0.5u l=15.6u b=0
XMSLS GATE SLOWO SLOWS VDD sg13_lv_pmos w=21u l=1u ng=7 ad=6.09p as=6.09p pd=46.1u ps=46.1u
* standing sink that the slow source balances, 3.5 to 5 uA: the middle of the source's range
XMSLK GATE IBN VSS VSS sg13_lv_nmos w=2.2u l=1u ng=1 ad=0.638p as=0.638p pd=4.98u ps=4.98u
* the source's ceiling, about 12 uA (four fingers, each a copy of the booster-bias diode XMGD): a
* slow path driven to its end by an overload then pushes GATE by at most 8.5 uA over the sink,
* which the fast pair's 8.6 to 10.8 uA can still answer; at the standing current it sits in triode,
* 30 to 50 mV from VDD
XMSLC SLOWL BOOSTB VDD VDD sg13_lv_pmos w=10u l=2u ng=4 ad=2.9p as=2.9p pd=22.3u ps=22.3u

.ends amidcoc_ota
