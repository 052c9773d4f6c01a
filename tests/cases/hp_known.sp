known high-pass corner
* A first-order high-pass of 1 kOhm and 159.155 nF: its corner is 1 kHz, and its gain is 3 dB
* below the 100 kHz value at 1.0024 kHz; a factor of 2 in either part moves it by an octave.
* tests/run.tcl runs it from the project's root through benches/hp_corner.ngs, with rscale 1 and 2.
.param rscale=1
VIN in 0 dc 0 ac 1
C1 in out 159.155n
R1 out 0 {1k*rscale}
.control
set num_threads=1
ac dec 40 20 1meg
let h = db(v(out)/v(in))
source benches/hp_corner.ngs
let corner_hz = corner
echo "corner_hz = $&corner_hz"
echo "pass_db = $&pass"
.endc
.end
