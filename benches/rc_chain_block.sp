amidcoc_rc_chain alone: resistance per unit at a fixed gate voltage, in each mode and on each side
* Both ends of a chain sit at mid-supply, the gate 0.4 V above them (about where the replica holds
* VGC at slow_cold), the body at VSS. The input end steps by +-1 mV and the current into the X end,
* held at mid-supply, is read: the chain changes about 1.7% per mV of channel potential, so the
* step is small and taken in both signs, which also cancels the gate current. DC runs, so the
* extracted wiring (capacitance only) doesn't enter; the row guards the drawn units' size and count.

.param hion=0

VSS vss 0 0
VMID mid 0 {vdd/2}
VOP outp mid 0
ESON outn mid outp mid 1
VXP xp mid 0
VXN xn mid 0
VGC vgc mid 0.4
VHI hi 0 {vdd*hion}
VSET settle 0 0
XDUT vss outp outn xp xn vgc hi settle amidcoc_rc_chain

.control
set num_threads=1
* low range, then high range; each a DC sweep of the input ends over -1, 0, +1 mV
dc vop -1m 1m 1m
let rp = abs(2m / (i(vxp)[2] - i(vxp)[0]))
let rn = abs(2m / (i(vxn)[2] - i(vxn)[0]))
set rpv = "$&rp"
set rnv = "$&rn"
alterparam hion = 1
reset
dc vop -1m 1m 1m
let rhp = abs(2m / (i(vxp)[2] - i(vxp)[0]))
let rhn = abs(2m / (i(vxn)[2] - i(vxn)[0]))
let rp = $rpv
let rn = $rnv
if length(i(vxp)) = 3 and rp > 0 and rn > 0 and rhp > 0 and rhn > 0
  let rc_unit_kohm = (rp + rn) / 2 / 92 / 1e3
  let rc_low_mohm = (rp + rn) / 2 / 1e6
  let rc_high_mohm = (rhp + rhn) / 2 / 1e6
  let low_high_ratio = (rp + rn) / (rhp + rhn)
  let pn_mismatch_pct = 200 * abs(rp - rn) / (rp + rn)
  echo "rc_unit_kohm = $&rc_unit_kohm"
  echo "rc_low_mohm = $&rc_low_mohm"
  echo "rc_high_mohm = $&rc_high_mohm"
  echo "low_high_ratio = $&low_high_ratio"
  echo "pn_mismatch_pct = $&pn_mismatch_pct"
else
  echo "rc_chain_block: a DC sweep failed"
end
.endc
.end
