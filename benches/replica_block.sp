amidcoc_replica alone: the chain unit's resistance that VGC sets, against the bridge's unit rppd
* The replica runs from its own supply, VCM at mid-supply and 10 uA into IBN, as the bias cell
* gives it. A chain unit (0.6u/4u, the chain's device) with its gate at VGC and a copy of the
* bridge's unit rppd (1u x 63.64u) are both held at VCM at one end and stepped by +-1 mV at the
* other, and each one's resistance is read from the current at the held end. The replica makes
* ten MR1 units in parallel equal RR (two units), so a chain unit should read twenty rppd units;
* it reads about 1.4% more by design, since MR1 is balanced at 41 mV across it, where its chord
* resistance is below its small-signal value, and the bridge's unit is short by that much.

VDD vdd 0 {vdd}
VCMS vcm 0 {vdd/2}
IB vdd ibn 10u
XDUT vdd 0 vcm ibn vgc amidcoc_replica

* the chain unit and the unit rppd, driven together
VU ud vcm 0
VUS us vcm 0
XU ud vgc us 0 sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
VRS rs vcm 0
XR ud rs 0 rppd w=1u l=63.64u b=0

.control
set num_threads=1
dc vu -1m 1m 1m
if length(i(vus)) = 3
  let ru = abs(2m / (i(vus)[2] - i(vus)[0]))
  let rr = abs(2m / (i(vrs)[2] - i(vrs)[0]))
  let rc_unit_kohm = ru / 1e3
  let rr_unit_kohm = rr / 1e3
  let unit_vs_rr_pct = 100 * (ru / (20 * rr) - 1)
  let vgc_v = v(vgc)[1]
  let vgc_over_vcm_v = v(vgc)[1] - v(vcm)[1]
  echo "rc_unit_kohm = $&rc_unit_kohm"
  echo "rr_unit_kohm = $&rr_unit_kohm"
  echo "unit_vs_rr_pct = $&unit_vs_rr_pct"
  echo "vgc_v = $&vgc_v"
  echo "vgc_over_vcm_v = $&vgc_over_vcm_v"
else
  echo "replica_block: the DC sweep failed"
end
.endc
.end
