known loop, single-ended break
* A transconductor into a divider: T = tsign * 12 mS * (1 kOhm || 2 kOhm) / 2 = tsign * 4 at DC,
* one pole from 1 nF at 239 kHz, so |T| = 1 at 925 kHz with 104.5 deg of margin for tsign = 1.
* tests/run.tcl runs it from the project's root with tsign = 1 and -1.
.param tsign=1
G1 d 0 m 0 {tsign*12m}
RD d 0 1k
CD d 0 1n
VB l d dc 0 ac 0
IB 0 d dc 0 ac 0
R1 l m 1k
R2 m 0 1k
.control
set num_threads=1
alter vb acmag=1
ac dec 40 0.01 1g
let lg_vd = v(d)
let lg_vl = v(l)
set lg_vplot = $curplot
alter vb acmag=0
alter ib acmag=1
ac dec 40 0.01 1g
let lg_il = -i(vb)
let lg_iinj = 1
source benches/loop_gain.ngs
echo "lf_db = $&lg_lf_db"
echo "lf_deg = $&lg_lf_deg"
echo "fc_hz = $&lg_fc"
echo "pm_deg = $&lg_pm_deg"
echo "min_deg = $&lg_min_deg"
.endc
.end
