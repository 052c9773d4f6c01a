* amidcoc supply disturbance, shared by benches/supply_ripple.sp, benches/supply_step.sp and
* benches/supply_ripple_up.sp, which set dist (0 ripple, 1 step), its start tdist, and settle_from,
* the start of the window over which SETTLE is read. GAIN 5, low range.
.param ramp=10u ton=60u atone=0.5m

* supply: a 10 us ramp, then from tdist a 2 mVpp 100 kHz ripple or a 10 mV step in 1 us
VDD vdd0 0 dc {vdd} PWL(0 0 {ramp} {vdd})
VRIP vdd1 vdd0 dc 0 SIN(0 {dist == 0 ? 1m : 0} 100k {tdist})
VSTEP vdd vdd1 dc 0 PWL(0 0 {max(tdist, 1n)} 0 {tdist + 1u} {dist == 1 ? 10m : 0})
VMID mid 0 dc {vdd/2} PWL(0 0 {ramp} {vdd/2})
IBIAS vdd ibias dc 10u PWL(0 0 {ramp} 10u)

* 1 kOhm differential source at VDD/2 with 20 mV offset, and a 2 kHz tone of 1 mV peak from 60 us,
* after the settle pulse. The tone starts at a peak, which leaves the smallest start-up term in the
* high-pass. It is kept small because a large swing moves the corner itself: with 10 mV peak (0.38 V
* peak at the outputs) X's common mode settles 33 mV lower at slow_cold and the corner reads 29%
* above its AC value.
VCMS cms 0 dc {vdd/2} PWL(0 0 {ramp} {vdd/2})
VSP emfp0 cms dc 10m ac 0.5
VSN emfn0 cms dc -10m ac -0.5
BTP emfp emfp0 V = {atone}*cos(2*pi*2k*(time - ton))*(time >= ton)
BTN emfn emfn0 V = -{atone}*cos(2*pi*2k*(time - ton))*(time >= ton)
RSP emfp inp 500
RSN emfn inn 500

* digital pins: GAIN = 5, HPSEL = 0, through 1 kOhm
VHIGH high 0 dc {vdd} PWL(0 0 {ramp} {vdd})
RG0 high gain0 1k
RG1 0 gain1 1k
RG2 high gain2 1k
RHP 0 hpsel 1k

.param code=5 range=0
XDUT vdd 0 inp inn outp outn ibias gain0 gain1 gain2 hpsel amidcoc
.include $ROOT/benches/stage_nodeset.inc

* loads
CLP outp 0 1p
CLN outn 0 1p
RLP outp mid 20k
RLN outn mid 20k

.control
set num_threads=1
* the gain against frequency at the operating point, from an AC analysis, with the corner as hpf
* finds it; where the op's stepping fails, 60 us of transient op returns the working state
optran 1 1 1 100n 60u 0
alterparam ns_temp = $temp
reset
op
let settle_op_v = v(xdut.settle)
echo "settle_op_v = $&settle_op_v"
set op_ok = 0
if settle_op_v < 0.3
  set op_ok = 1
end
ac dec 40 20 1meg
let h = db(v(outp,outn)/v(inp,inn))
source $ROOT/benches/hp_corner.ngs
let corner_ac = corner
set acplot = $curplot

* power up from 0 V, disturb the supply, and read the tone over 500 to 1000 us
alterparam ns_on = 0
reset
tran 0.25u 1000u 0 0.25u
meas tran settle_max max v(xdut.settle) from=$settle_from to=1000u
echo "settle_v = $&settle_max"
let tg_out = v(outp) - v(outn)
let tg_in = v(inp) - v(inn)
let tg_f = 2k
let tg_from = 500u
let tg_to = 1000u
source $ROOT/benches/tone_gain.ngs
meas tran offset_v avg tg_out from=500u to=1000u
let offset_mv = abs(offset_v)*1000
echo "offset_mv = $&offset_mv"

* the corner in the transient: the AC curve, scaled in frequency as a change of the chain's
* resistance scales it, through the tone's gain
if tg_ok > 0 and $op_ok > 0
  echo "gain2k_db = $&tg_db"
  set gain_tone = $&tg_db
  setplot $acplot
  let fstar = -1
  meas ac fstar when h=$gain_tone cross=1
  if fstar > 0
    let corner_khz = corner_ac*2k/fstar/1000
    let corner_ac_khz = corner_ac/1000
    echo "corner_ac_khz = $&corner_ac_khz"
    echo "corner_khz = $&corner_khz"
  else
    echo "supply_disturb: the tone's gain lies above the AC curve"
  end
end
.endc
