amidcoc replica loop in the whole stage: phase margin, VGC and the chain resistance
.include $ROOT/cells/amidcoc.spice
.option num_threads=1
* the operating point behind each analysis, for benches/settle_check.ngs
.options keepopinfo

.param code=0 range=0

VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}
IBIAS vdd ibias 10u

* 1 kOhm differential source, 20 mV offset
VCM cm 0 {vdd/2}
VSP emfp cm 10m
VSN emfn cm -10m
RSP emfp inp 500
RSN emfn inn 500

* digital pins through 1 kOhm: GAIN 0, low range
VG0 g0 0 {vdd*(code-2*floor(code/2))}
VG1 g1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VG2 g2 0 {vdd*floor(code/4)}
VHP hp 0 {vdd*range}
RG0 g0 gain0 1k
RG1 g1 gain1 1k
RG2 g2 gain2 1k
RHP hp hpsel 1k

* the instances of amidcoc, with the replica's output probed
XBIAS vdd 0 ibias vcm ib_ota ib_a2 ib_rep settle amidcoc_bias
XCTRL vdd 0 gain0 gain1 gain2 hpsel t0 t1 t2 t3 t4 t5 s0 s1 s2 s3 s4 hi amidcoc_ctrl
XGAIN 0 inp inn outp outn aip ain tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5
+ t0 t1 t2 t3 t4 t5 s0 s1 s2 s3 s4 amidcoc_gain_network
XOTA vdd 0 ain aip outp outn vcm ib_ota amidcoc_ota
XCHAIN 0 outp outn xp xn vgc hi settle amidcoc_rc_chain
XA2 vdd 0 xp xn aop aon vcm ib_a2 amidcoc_dcoc_amp
XC0 xp xn aop aon 0 amidcoc_c0
XRD 0 aop aon tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5
+ t0 t1 t2 t3 t4 t5 amidcoc_rd_network
XREP vdd 0 vcm ib_rep vgc amidcoc_replica
* the estimated wires between the cells, as in amidcoc
XWIRES 0 vgc hi settle aip ain outp outn aop aon vcm amidcoc_wires

* loads
CLP outp 0 1p
CLN outn 0 1p
RLP outp mid 20k
RLN outn mid 20k

* DC test current into XP, for the chain resistance
ITEST 0 xp dc 0

* break the loop
* The loop is broken inside the replica between its output node VA and the isolation resistor XRG
* to VGC. The series voltage VZ of the double injection is applied as its Norton equivalent, a
* current VZ/RG out of VA and into VGC, so nothing is inserted and the operating point does not
* move: the loaded side then sits at V(VA) + VZ, behind RG.
IZV xrep.va vgc dc 0 ac 0
IZI 0 xrep.va dc 0 ac 0

* copy of XRG at the same potential, for its resistance
ERGB rgb 0 vgc 0 1
VRG rga rgb 1m
XRGCOPY rga rgb 0 rppd w=1u l=7.5u b=0

.include $ROOT/benches/flat_nodeset.inc

.control
* where the op's stepping fails, ngspice's last resort is a transient from a supply already up;
* 60 us of it, past the power-up settle pulse, returns the working state rather than the pulse's
* (benches' notes, the operating point)
optran 1 1 1 100n 60u 0
set settle_node = settle
set num_threads=1

* the nodeset's values for this corner's temperature (benches/flat_nodeset.inc)
alterparam ns_temp = $temp
reset
* find the operating point
op
let vgc_v = v(vgc)
let headroom_v = v(vdd) - v(vgc)
let rg = -1m/i(vrg)
echo "vgc_v = $&vgc_v"
echo "headroom_v = $&headroom_v"
set rg = $&rg
echo "xrg_ohm = $&rg"

* inject the voltage, VZ = 1
let jv = 1/$rg
alter IZV acmag = $&jv
ac dec 40 0.01 1g
source $ROOT/benches/settle_check.ngs
let lg_vd = v(xrep.va)
let lg_vl = v(xrep.va) + 1
set lg_vplot = $curplot

* inject the current, 1 A into VA; the part that leaves through RG goes on to the loaded side
alter IZV acmag = 0
alter IZI acmag = 1
ac dec 40 0.01 1g
source $ROOT/benches/settle_check.ngs
let lg_il = (v(xrep.va) - v(vgc))/$rg
let lg_iinj = 1
source $ROOT/benches/loop_gain.ngs
let pm_deg = lg_pm_deg
let unity_mhz = lg_fc/1e6
echo "loop_lf_db = $&lg_lf_db"
echo "loop_lf_deg = $&lg_lf_deg"
echo "min_phase_deg = $&lg_min_deg"
if lg_fc < 0
  echo "replica loop gain never crosses unity"
end
echo "pm_deg = $&pm_deg"
echo "unity_mhz = $&unity_mhz"

* measure the low-range chain resistance from +-0.1 nA into XP
* The chain is strongly nonlinear (1.7% per mV of channel potential at typical), so the test
* current is kept small and taken in both signs; the difference also cancels the chain's own gate
* leakage, which flows out through its ends. The offset loop holds X, so the output moves.
alter ITEST dc = 0.1n
op
let vup = v(xp) - v(outp)
set vup = $&vup
alter ITEST dc = -0.1n
op
let vdown = v(xp) - v(outp)
let rc_mohm = ($vup - vdown)/0.2n/1e6
echo "rc_mohm = $&rc_mohm"

* measure the high range from +-1 nA
alterparam range = 1
reset
alter ITEST dc = 1n
op
let vup = v(xp) - v(outp)
set vup = $&vup
alter ITEST dc = -1n
op
let vdown = v(xp) - v(outp)
let rc_high_mohm = ($vup - vdown)/2n/1e6
echo "rc_high_mohm = $&rc_high_mohm"
.endc
.end
