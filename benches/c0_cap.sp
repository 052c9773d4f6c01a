amidcoc_c0: each side's capacitance from its A2 output to its X node, and their mismatch
* The transcapacitance is read: the A node is driven, the X node held at AC ground and its
* current read, so only the X to A coupling counts (plates and wiring), not X's load to VSS.
* Plates biased at mid-supply, as in the stage. Two AC runs at two frequencies, so a run that
* failed can't leave the other's vectors behind.

VSS vss 0 0
VXP xp 0 {vdd/2}
VXN xn 0 {vdd/2}
VAON aon 0 dc {vdd/2} ac 1
VAOP aop 0 dc {vdd/2} ac 0
XDUT xp xn aop aon vss amidcoc_c0

.control
set num_threads=1
let cp = 0
let cn = 0
ac lin 1 1k 1k
if abs(frequency - 1k) < 1
  let cp = abs(imag(i(vxp))) / (2*pi*1k) * 1e12
end
alter @vaon[acmag] = 0
alter @vaop[acmag] = 1
ac lin 1 1.1k 1.1k
if abs(frequency - 1.1k) < 1
  let cn = abs(imag(i(vxn))) / (2*pi*1.1k) * 1e12
end
if cp > 0 and cn > 0
  let mm = 200 * abs(cp - cn) / (cp + cn)
  echo "c_pf = $&cp"
  echo "c_pf = $&cn"
  echo "cp_pf = $&cp"
  echo "cn_pf = $&cn"
  echo "mismatch_pct = $&mm"
else
  echo "c0_cap: an AC run failed"
end
.endc
.end
