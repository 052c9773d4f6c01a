amidcoc leakage bench: each side's leakage into X and its chain resistance, 30 dB, low range
.include $ROOT/cells/amidcoc.spice
.option num_threads=1

* the decoder's state for the nodeset: the pins below select 30 dB
.param code=5
.param range=0

* nominal devices: the offset bench draws the mismatch. Run with it, the chains' own mismatch
* moved the two sides' leakage apart by at most 0.015 nA at fast_hot in 30 samples.

* No shunts: the configuration's 300 GOhm from every node to ground draws about 2 pA from each
* node of the 100-unit chains, a third of their gate current, so this bench takes them away (a
* later .options wins). Its operating points may then need ngspice's fallback; each checks that
* the settle pulse is off.
.options rshunt=1e30

VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}
IBIAS vdd ibias 10u

* 1 kOhm differential source, 20 mV offset
VCM cm 0 {vdd/2}
VSP emfp cm 10m
VSN emfn cm -10m
RSP emfp inp 500
RSN emfn inn 500

* digital pins: GAIN = 5, HPSEL from range, through 1 kOhm
VHIGH high 0 {vdd}
VHP hp 0 {vdd*range}
RG0 high gain0 1k
RG1 0 gain1 1k
RG2 high gain2 1k
RHP hp hpsel 1k

XDUT vdd 0 inp inn outp outn ibias gain0 gain1 gain2 hpsel amidcoc
.include $ROOT/benches/stage_nodeset.inc

* test currents into X, for each side's chain resistance in the low range
ITP 0 xdut.xp dc 0
ITN 0 xdut.xn dc 0

* loads
CLP outp 0 1p
CLN outn 0 1p
RLP outp mid 20k
RLN outn mid 20k

.control
* the nodeset's values for this corner's temperature (benches/stage_nodeset.inc)
alterparam ns_temp = $temp
reset
op
let settle_v = v(xdut.settle)
echo "settle_v = $&settle_v"
* Each side's leakage into X (the chain's gate current, less A2's) is its drop over its own
* chain, whose resistance is measured with +-0.1 nA (the offset loop holds X, so the output
* moves). The kit's gate current has no local mismatch, and these devices are nominal, so the two
* sides agree here; the offset budget in the design notes adds a stated difference.
let dropp = v(xdut.xp)-v(outp)
let dropn = v(xdut.xn)-v(outn)
set dropp = $&dropp
set dropn = $&dropn
alter ITP dc = 0.1n
alter ITN dc = 0.1n
op
let up_p = v(xdut.xp)-v(outp)
let up_n = v(xdut.xn)-v(outn)
set up_p = $&up_p
set up_n = $&up_n
alter ITP dc = -0.1n
alter ITN dc = -0.1n
op
let rc_p = ($up_p - (v(xdut.xp)-v(outp)))/0.2n
let rc_n = ($up_n - (v(xdut.xn)-v(outn)))/0.2n
alter ITP dc = 0
alter ITN dc = 0
let leak_p_na = $dropp/rc_p*1e9
let leak_n_na = $dropn/rc_n*1e9
let leak_diff_na = abs(leak_p_na - leak_n_na)
let rc_low_mohm = (rc_p + rc_n)/2e6
echo "leak_p_na = $&leak_p_na"
echo "leak_n_na = $&leak_n_na"
echo "leak_diff_na = $&leak_diff_na"
echo "rc_low_mohm = $&rc_low_mohm"
.endc
.end
