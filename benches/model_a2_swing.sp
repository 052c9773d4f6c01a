amidcoc model block: A2's differential output swing, driven hard, for the model
.option num_threads=1

VDD vdd 0 {vdd}
VCM vcm 0 {vdd/2}
IBN vdd ibn 10u

* 100 mV differential at the inputs drives A2 well into its limits (A0 of about 70 dB)
VIP vip vcm 50m
VIM vim vcm -50m
XA2 vdd 0 vip vim vop vom vcm ibn amidcoc_dcoc_amp

* the stage's load at 30 dB, where the ceiling is taken, a side: C0 and the Rd string, Rd_5 = 31 kOhm
CLP vop vcm 5p
CLN vom vcm 5p
RLP vop vcm 31k
RLN vom vcm 31k

.control
op
let up = v(vop) - v(vom)
set up = $&up
alter VIP dc = -50m
alter VIM dc = 50m
op
let a2_swing_v = ($up - (v(vop) - v(vom)))/2
echo "a2_swing_v = $&a2_swing_v"
.endc
.end
