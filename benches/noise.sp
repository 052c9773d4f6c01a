amidcoc input noise at 30 dB and 1 MHz, 1 kOhm source included
.include $ROOT/cells/amidcoc.spice
.option num_threads=1

.param code=5 range=0

VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}
IBIAS vdd ibias 10u

* 1 kOhm differential source, 20 mV offset; VSD is the source's differential EMF
VCM cm 0 {vdd/2}
VSN emfn cm dc -10m
VSD emfp emfn dc 20m ac 1
RSP emfp inp 500
RSN emfn inn 500

* digital pins through 1 kOhm
VG0 g0 0 {vdd*(code-2*floor(code/2))}
VG1 g1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VG2 g2 0 {vdd*floor(code/4)}
VHP hp 0 {vdd*range}
RG0 g0 gain0 1k
RG1 g1 gain1 1k
RG2 g2 gain2 1k
RHP hp hpsel 1k

XDUT vdd 0 inp inn outp outn ibias gain0 gain1 gain2 hpsel amidcoc
.include $ROOT/benches/stage_nodeset.inc

* loads
CLP outp 0 1p
CLN outn 0 1p
RLP outp mid 20k
RLN outn mid 20k

* DC test copy of the gain network on the stage's own switch lines
* The string ends are held at mid-supply through 10 MOhm, low enough that the on switches' gate
* leakage cannot lift the network and high enough that the test current flows through the 30 dB
* tap switch alone.
XGT 0 endp endn endq endr aipt aint tp0t tp1t tp2t tp3t tp4t tp5t tn0t tn1t tn2t tn3t tn4t tn5t
+ xdut.t0 xdut.t1 xdut.t2 xdut.t3 xdut.t4 xdut.t5 xdut.s0 xdut.s1 xdut.s2 xdut.s3 xdut.s4
+ amidcoc_gain_network
RTP endp mid 10meg
RTN endn mid 10meg
RTQ endq mid 10meg
RTR endr mid 10meg
RTA aint mid 10meg
* 10 uA, AIP through the tap switch to TP5
ITT tp5t aipt dc 10u

.control
* where the op's stepping fails, ngspice's last resort is a transient from a supply already up;
* 60 us of it, past the power-up settle pulse, returns the working state rather than the pulse's
* (benches' notes, the operating point)
optran 1 1 1 100n 60u 0
set num_threads=1
* the nodeset's values for this corner's temperature (benches/stage_nodeset.inc)
alterparam ns_temp = $temp
reset
op
* the settle pulse must be off at the operating point (benches/settle_check.ngs says why); the
* analyses below start from the same circuit and sources
let settle_v = v(xdut.settle)
echo "settle_v = $&settle_v"
let ron_tap_ohm = (v(aipt)-v(tp5t))/10u
echo "ron_tap_ohm = $&ron_tap_ohm"

* gains at 1 MHz from the EMF and from the pins
ac lin 1 1meg 1meg
let gain_emf = mag(v(outp,outn))
let gain_pin = mag(v(outp,outn)/v(inp,inn))
set acplot = $curplot

* the default sparse solver, since KLU breaks .noise
noise v(outp,outn) vsd lin 1 1meg 1meg
setplot noise1
let on1m = onoise_spectrum
let input_nv = on1m/{$acplot}.gain_emf*1e9
let input_pin_nv = on1m/{$acplot}.gain_pin*1e9
let output_nv = on1m*1e9
echo "input_nv = $&input_nv"
echo "input_pin_nv = $&input_pin_nv"
echo "output_nv = $&output_nv"

* the input-referred density from 10 kHz to 10 MHz, from the EMF, for the datasheet's curve
* (noise_input.data in the run folder; scripts/plots.py draws it)
noise v(outp,outn) vsd dec 10 10k 10meg
* the run leaves its integrals as the current plot, and its spectrum as the one before
setplot previous
let inoise_nv = inoise_spectrum*1e9
wrdata noise_input.data inoise_nv
.endc
.end
