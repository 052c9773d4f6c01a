* amidcoc replica bias

.subckt amidcoc_replica VDD VSS VCM IBN VGC

* bias input
* A stacked diode pair takes the 10 uA, so the output stage's sink can be cascoded. Uncascoded, its
* drain at VGC against the diode's 0.35 V runs it 15% high, which the low first-stage gain turns
* into 0.5 mV of input error. IBN sits at 0.55 to 0.83 V.
* five units of 2u/2u at 1 uA/sq
XMB NBOT NBOT VSS VSS sg13_lv_nmos w=10u l=2u ng=5 ad=2.9p as=2.9p pd=22.9u ps=22.9u
* copy of XMB for the cascode gate
XMBT IBN IBN NBOT VSS sg13_lv_nmos w=10u l=2u ng=5 ad=2.9p as=2.9p pd=22.9u ps=22.9u
* one unit: 2 uA tail
XMT TAIL NBOT VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
* three units: 6 uA for the output stage, and its cascode
XMS SC NBOT VSS VSS sg13_lv_nmos w=6u l=2u ng=3 ad=1.74p as=1.74p pd=13.7u ps=13.7u
XMSC VA IBN SC VSS sg13_lv_nmos w=6u l=2u ng=3 ad=1.74p as=1.74p pd=13.7u ps=13.7u

* reference bridge
* Every resistor is one unit (rppd 1u x 63.64u, 16.52 kOhm), so each ratio is exact. RR is two
* units and MR1 ten chain devices in parallel, so Rc = 92 * 10 * RR (the chain's 92 units). The
* unit is 1.4% short of 16.75 kOhm because MR1's chord resistance at +-20 mV reads below its
* small-signal value. Rc comes out at 30.1 MOhm at typical in the low range and 3.3 MOhm in the
* high range (replica_loop, from +-0.1 and +-1 nA into XP). The dividers put the centre of MR1 at
* VDD/2 with VDD/29 across it (41 mV at 1.2 V), and the middle of RR is tied to VCM, so MR1 sits
* at VCM whatever the mismatch between this divider and the one in the bias cell.
* upper divider, 11 units
XRA1 VDD A1 VSS rppd w=1u l=63.64u b=0
XRA2 A1 A2 VSS rppd w=1u l=63.64u b=0
XRA3 A2 A3 VSS rppd w=1u l=63.64u b=0
XRA4 A3 A4 VSS rppd w=1u l=63.64u b=0
XRA5 A4 A5 VSS rppd w=1u l=63.64u b=0
XRA6 A5 A6 VSS rppd w=1u l=63.64u b=0
XRA7 A6 A7 VSS rppd w=1u l=63.64u b=0
XRA8 A7 A8 VSS rppd w=1u l=63.64u b=0
XRA9 A8 A9 VSS rppd w=1u l=63.64u b=0
XRA10 A9 A10 VSS rppd w=1u l=63.64u b=0
XRA11 A10 TOP VSS rppd w=1u l=63.64u b=0
* lower divider, 14 units
XRB1 BOT B1 VSS rppd w=1u l=63.64u b=0
XRB2 B1 B2 VSS rppd w=1u l=63.64u b=0
XRB3 B2 B3 VSS rppd w=1u l=63.64u b=0
XRB4 B3 B4 VSS rppd w=1u l=63.64u b=0
XRB5 B4 B5 VSS rppd w=1u l=63.64u b=0
XRB6 B5 B6 VSS rppd w=1u l=63.64u b=0
XRB7 B6 B7 VSS rppd w=1u l=63.64u b=0
XRB8 B7 B8 VSS rppd w=1u l=63.64u b=0
XRB9 B8 B9 VSS rppd w=1u l=63.64u b=0
XRB10 B9 B10 VSS rppd w=1u l=63.64u b=0
XRB11 B10 B11 VSS rppd w=1u l=63.64u b=0
XRB12 B11 B12 VSS rppd w=1u l=63.64u b=0
XRB13 B12 B13 VSS rppd w=1u l=63.64u b=0
XRB14 B13 VSS VSS rppd w=1u l=63.64u b=0
* sense arm, 6 units above MR1
XRS1 TOP S1 VSS rppd w=1u l=63.64u b=0
XRS2 S1 S2 VSS rppd w=1u l=63.64u b=0
XRS3 S2 S3 VSS rppd w=1u l=63.64u b=0
XRS4 S3 S4 VSS rppd w=1u l=63.64u b=0
XRS5 S4 S5 VSS rppd w=1u l=63.64u b=0
XRS6 S5 SENSE VSS rppd w=1u l=63.64u b=0
* reference arm, 6 units above RR
XRF1 TOP F1 VSS rppd w=1u l=63.64u b=0
XRF2 F1 F2 VSS rppd w=1u l=63.64u b=0
XRF3 F2 F3 VSS rppd w=1u l=63.64u b=0
XRF4 F3 F4 VSS rppd w=1u l=63.64u b=0
XRF5 F4 F5 VSS rppd w=1u l=63.64u b=0
XRF6 F5 REF VSS rppd w=1u l=63.64u b=0
* RR, split at VCM
XRR1 REF VCM VSS rppd w=1u l=63.64u b=0
XRR2 VCM BOT VSS rppd w=1u l=63.64u b=0

* replica device MR1
* ten copies of a chain device, separate for their mismatch
XMR1 SENSE VGC BOT VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMR2 SENSE VGC BOT VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMR3 SENSE VGC BOT VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMR4 SENSE VGC BOT VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMR5 SENSE VGC BOT VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMR6 SENSE VGC BOT VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMR7 SENSE VGC BOT VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMR8 SENSE VGC BOT VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMR9 SENSE VGC BOT VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMR10 SENSE VGC BOT VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u

* amplifier input pair
* 32 um2 each for about 0.7 mV sigma; L of 4 um lowers Vgs, so the tail keeps 0.15 V at slow_cold
XMIA D1 REF TAIL VSS sg13_lv_nmos w=8u l=4u ng=2 ad=2.32p as=2.32p pd=17.2u ps=17.2u
XMIB O1 SENSE TAIL VSS sg13_lv_nmos w=8u l=4u ng=2 ad=2.32p as=2.32p pd=17.2u ps=17.2u
* W/L of 2 at 1 uA, the density of the output device
XMPA D1 D1 VDD VDD sg13_lv_pmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMPB O1 D1 VDD VDD sg13_lv_pmos w=4u l=2u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u

* output stage
* six loads wide at 6 uA: low Vdsat, so VA reaches VDD - 0.1 V at slow_cold
XMPO VA O1 VDD VDD sg13_lv_pmos w=24u l=2u ng=6 ad=6.96p as=6.96p pd=51.5u ps=51.5u
* Miller capacitor and zero resistor
* 2.4 pF: loop crossover 0.3 to 1.3 MHz, well below the pole of the gate load. Four units of
* 20 um a side (the kit's generator stops at 30 um), drawn as a 2 x 2 block. The wire load that
* stood here (0.15 pF on CZ) is gone: the drawn cell's extraction gives CZ 34 fF, 23 fF of it to VSS
XCC1 O1 CZ cap_cmim w=20u l=20u
XCC2 O1 CZ cap_cmim w=20u l=20u
XCC3 O1 CZ cap_cmim w=20u l=20u
XCC4 O1 CZ cap_cmim w=20u l=20u
* 15 kOhm, about 2.5/gm of XMPO: the zero sits in the left half plane
XRZ CZ VA VSS rppd w=1u l=58u b=0

* gate line isolation
* 2 kOhm against the gate load of both chains keeps its pole above 10 MHz. The replica loop
* bench injects across this resistor and copies its size.
XRG VA VGC VSS rppd w=1u l=7.5u b=0

.ends amidcoc_replica
