amidcoc replica loop: phase margin, VGC and the chain resistance
.option num_threads=1

* feed the supply and bias
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
XBIAS vdd 0 ibias vcm ibota iba2 ibrep settle amidcoc_bias
XREP vdd 0 vcm ibrep vgc amidcoc_replica

* load the OTA and A2 bias outputs
XDOTA ibota ibota 0 0 sg13_lv_nmos w=20u l=2u ng=2 ad=5.8p as=5.8p pd=41.2u ps=41.2u
XDA2 iba2 iba2 0 0 sg13_lv_nmos w=20u l=2u ng=2 ad=5.8p as=5.8p pd=41.2u ps=41.2u

* hold both chains at VCM in the low range; the capacitors stand in for C0 at X
VHI hi 0 0
VSETTLE settle_in 0 0
XCHAIN 0 outp outn xp xn vgc hi settle_in amidcoc_rc_chain
EOUTP outp 0 vcm 0 1
EOUTN outn 0 vcm 0 1
CXP xp 0 10p
CXN xn 0 10p
ITEST 0 xp dc 0
RXN xn outn 1g

* break the loop
* The loop is broken inside the replica between its output node VA and the isolation resistor XRG
* to VGC. The series voltage of the double injection is applied as its Norton equivalent, a current
* VZ/RG out of VA and into VGC, so nothing is inserted and the operating point does not move.
IZV xrep.va vgc dc 0 ac 0
IZI 0 xrep.va dc 0 ac 0

* copy XRG at the same potential, for its resistance
ERGB rgb 0 vgc 0 1
VRG rga rgb 1m
XRGCOPY rga rgb 0 rppd w=1u l=7.5u b=0

.control
set num_threads=1

* find the operating point
op
let vgc_v = v(vgc)
let headroom_v = {vdd} - v(vgc)
let rg = -1m/i(vrg)
echo "vgc_v = $&vgc_v"
echo "headroom_v = $&headroom_v"
set rg = $&rg
echo "xrg_ohm = $&rg"

* inject the voltage, VZ = 1
let jv = 1/$rg
alter IZV acmag = $&jv
ac dec 40 1k 1g
let tv = -v(xrep.va)/(v(xrep.va) + 1)
set vplot = $curplot

* inject the current, IZ = 1
alter IZV acmag = 0
alter IZI acmag = 1
ac dec 40 1k 1g
let ib = (v(xrep.va) - v(vgc))/$rg
let ti = -(1 - ib)/ib
let tv = {$vplot}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)

* take the phase margin at the first unity crossing
let dc_gain_db = db(tmag[0])
let dc_phase = tph[0]
echo "loop_1khz_db = $&dc_gain_db"
echo "loop_1khz_phase_deg = $&dc_phase"
let fu = -1
meas ac fu when tmag=1 fall=1
if fu > 0
  meas ac phu find tph at=fu
  let pm_deg = 180 + phu
  let fu_mhz = fu/1e6
  echo "pm_deg = $&pm_deg"
  echo "unity_mhz = $&fu_mhz"
else
  echo "replica loop gain never crosses unity"
  echo "pm_deg = -999"
end

* measure the low-range chain resistance from +-0.1 nA into XP
* The chain is strongly nonlinear (1.7% per mV of channel potential at typical), so the test
* current is kept small and taken in both signs; the difference also cancels the chain's own gate
* leakage, which flows out through its ends.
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
alter VHI dc = {vdd}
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
