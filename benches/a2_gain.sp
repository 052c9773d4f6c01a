amidcoc A2 alone: differential open-loop gain with its CMFB working

VDD vdd 0 {vdd}
VCM vcm 0 {vdd/2}
* 10 uA into the bias diode
IBN vdd ibn 10u

* Inputs at VCM plus the AC drive. Each output returns to the input of the other sign through
* 1 GOhm with 1 F to VCM: a DC servo that holds the operating point and opens the loop above
* a nano-hertz, so the 0.1 Hz reading is the open-loop gain.
VIP vip vcm_p dc 0 ac 0.5
VIM vim vcm_n dc 0 ac -0.5
RSP vom vcm_p 1G
CSP vcm_p vcm 1
RSN vop vcm_n 1G
CSN vcm_n vcm 1

XA2 vdd 0 vip vim vop vom vcm ibn amidcoc_dcoc_amp

* the stage's load, simplified: 5 pF and 20 kOhm a side to VCM
CLP vop vcm 5p
CLN vom vcm 5p
RLP vop vcm 20k
RLN vom vcm 20k

.control
set num_threads=1
op
let vocm = (v(vop) + v(vom)) / 2
let vodm = v(vop) - v(vom)
echo "a2 op: vop $&v(vop) vom $&v(vom) vcm $&v(vcm)"
ac dec 20 0.01 1g
let adm = (v(vop) - v(vom)) / (v(vip) - v(vim))
let adb = vdb(adm)
* 0.1 Hz is the 21st point of the sweep
let f01 = real(frequency[20])
if abs(f01 - 0.1) > 1e-6
  echo "a2_gain: the sweep misses 0.1 Hz"
  quit 1
end
let a0_db = adb[20]
print a0_db
* a failed meas leaves the value set before it, which is then not printed
let gbw_hz = -1
meas ac gbw_hz when adb=0
if gbw_hz > 0
  let gbw_mhz = gbw_hz / 1e6
  print gbw_mhz
end
.endc
.end
