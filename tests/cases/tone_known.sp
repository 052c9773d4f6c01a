known tone gain
* A first-order high-pass of 1 kOhm and 159.155 nF, corner 1 kHz (500 Hz with rscale 2), driven by
* a 2 kHz and a 50 kHz tone that start at 60 us, as in the supply benches, and read over 500 to
* 1000 us: the 2 kHz gain is -0.9691 dB (-0.2633 dB with rscale 2). tests/run.tcl runs it from
* the project's root through benches/tone_gain.ngs; with atone 0 or a window past the end it must
* print no gain.
.param rscale=1
.param atone=2.5m
.param wend=1000u
.csparam tg_to={wend}
BIN in 0 V = {atone}*(cos(2*pi*2k*(time - 60u)) + cos(2*pi*50k*(time - 60u)))*(time >= 60u)
C1 in out 159.155n
R1 out 0 {1k*rscale}
.control
set num_threads=1
tran 0.25u 1000u 0 0.25u
let tg_out = v(out)
let tg_in = v(in)
let tg_f = 2k
let tg_from = 500u
source benches/tone_gain.ngs
if tg_ok > 0
  echo "gain_db = $&tg_db"
end
.endc
.end
