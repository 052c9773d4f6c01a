known loop, differential break
* Two mirrored halves of the single-ended known loop, broken by a pair of sources driven in
* opposite signs as the stage's differential benches do, with the roles taken as differences.
* T = 4 at DC, 104.5 deg of margin at 925 kHz. A common-mode path of the opposite sign (the
* halves' cross transconductors) would show up as a wrong differential gain.
G1P dp 0 mp 0 12m
G1N dn 0 mn 0 12m
RDP dp 0 1k
RDN dn 0 1k
CDP dp 0 1n
CDN dn 0 1n
VBP lp dp dc 0 ac 0
VBN ln dn dc 0 ac 0
IBP 0 dp dc 0 ac 0
IBN 0 dn dc 0 ac 0
R1P lp mp 1k
R2P mp 0 1k
R1N ln mn 1k
R2N mn 0 1k
.control
set num_threads=1
alter vbp acmag=0.5
alter vbn acmag=-0.5
ac dec 40 0.01 1g
let lg_vd = v(dp)-v(dn)
let lg_vl = v(lp)-v(ln)
set lg_vplot = $curplot
alter vbp acmag=0
alter vbn acmag=0
alter ibp acmag=0.5
alter ibn acmag=-0.5
ac dec 40 0.01 1g
let lg_il = i(vbn)-i(vbp)
let lg_iinj = 1
source benches/loop_gain.ngs
echo "lf_db = $&lg_lf_db"
echo "lf_deg = $&lg_lf_deg"
echo "fc_hz = $&lg_fc"
echo "pm_deg = $&lg_pm_deg"
echo "min_deg = $&lg_min_deg"
.endc
.end
