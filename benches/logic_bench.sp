amidcoc decoder around the stage's model: one code's response, decoder in Icarus through d_cosim
* The decoder's RTL (rtl/amidcoc_ctrl.sv, seen through amidcoc_ctrl_pins) runs in Icarus inside
* ngspice; adc_bridge brings the driving pins to it and dac_bridge takes its outputs to the model's
* T, S and HI pins. d_cosim runs Icarus only in a transient (an operating point doesn't advance
* it, and a second analysis can't restart it), so the deck measures in the time domain: a comb of
* tones at the input pins, each read back at both the input pins and the outputs by a
* Hann-weighted quadrature sum over a window of whole periods of every tone.
*   part 1: 100 kHz (the gain) and 1 to 16 MHz a quarter octave apart (the -3 dB bandwidth)
*   part 2: 0.3 to 3 kHz (times 10 in the high range), across the high-pass corner
* It prints the pins' levels and one line "tone HZ DB" for each tone; scripts/logic_bench.tcl
* runs the 16 codes twice each, from the folder that holds amidcoc_ctrl_pins.vvp and
* amidcoc.osdi, and judges them.
* gear: with the trapezoidal rule the model stopped (time step too small) as the decoder set the
* high range at 1 ns and as SETTLE fell at 24 dB
.option num_threads=1 method=gear

* code = {hpsel, gain}, 0 to 15; scripts/logic_bench.tcl sets both lines for each run
.param code = 5
.param part = 1
.param vdd = 1.2
.param hpsel = {floor(code/8)}
.param gain = {code - 8*hpsel}
.csparam code = {code}
.csparam part = {part}
.csparam vsup = {vdd}

VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}

* driving pins, at the supply's levels
VG0 g0 0 {vdd*(gain - 2*floor(gain/2))}
VG1 g1 0 {vdd*(floor(gain/2) - 2*floor(gain/4))}
VG2 g2 0 {vdd*floor(gain/4)}
VHP hp 0 {vdd*hpsel}

* pins to the decoder: one threshold at mid-supply. A band between in_low and in_high passes
* through x, and ngspice's d_cosim then lost output changes of Icarus (seen with 0.3 and 0.7 VDD).
ABIN [hp g2 g1 g0] [dhp dg2 dg1 dg0] pin_in
.model pin_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* the decoder: pins_in = {hpsel, gain}, pins_out = {hi, shunt, tap}, most significant bit first
ACTRL [dhp dg2 dg1 dg0] [dhi ds4 ds3 ds2 ds1 ds0 dt5 dt4 dt3 dt2 dt1 dt0] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["amidcoc_ctrl_pins.vvp"]

* decoder to the model's pins: 0 and VDD, 100 ps edges; an unknown output would sit at VDD/2
ABOUT [dhi ds4 ds3 ds2 ds1 ds0 dt5 dt4 dt3 dt2 dt1 dt0] [hi s4 s3 s2 s1 s0 t5 t4 t3 t2 t1 t0] pin_out
.model pin_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* source: 500 Ohm a leg at VDD/2 common mode; the tones (set in .control) add up at sig
VCM cm 0 {vdd/2}
V1 sig s1n 0
V2 s1n s2n 0
V3 s2n s3n 0
V4 s3n s4n 0
V5 s4n s5n 0
V6 s5n s6n 0
V7 s6n s7n 0
V8 s7n s8n 0
V9 s8n s9n 0
V10 s9n s10n 0
V11 s10n s11n 0
V12 s11n s12n 0
V13 s12n s13n 0
V14 s13n s14n 0
V15 s14n s15n 0
V16 s15n s16n 0
V17 s16n s17n 0
V18 s17n 0 0
EP emfp cm sig 0 0.5
EN emfn cm sig 0 -0.5
RSP emfp inp 500
RSN emfn inn 500

* the stage. SETTLE is high for the first 10 us, as the stage's own pulse holds it at power-up:
* the operating point is found with the decoder's outputs still low (no tap on), and the settle
* bypass clears the offset loop's state before the tones start. It is low for every measurement.
VSET settle 0 pwl(0 {vdd} 10u {vdd} 10.01u 0)
N1 vdd 0 inp inn outp outn t0 t1 t2 t3 t4 t5 s0 s1 s2 s3 s4 hi settle amidcoc_model_m
.model amidcoc_model_m amidcoc_model

* the specification's load
CLP outp 0 1p
CLN outn 0 1p
RLP outp mid 20k
RLN outn mid 20k

.control
pre_osdi amidcoc.osdi
set num_threads=1

* tones (Hz): multiples of twice the window's frequency, so that each lies two or more Hann
* bins from the next and leaks nothing into it
if part eq 1
  compose freqs values 100k 1.0meg 1.2meg 1.4meg 1.7meg 2.0meg 2.4meg 2.8meg 3.4meg 4.0meg 4.8meg 5.7meg 6.7meg 8.0meg 9.5meg 11.3meg 13.5meg 16.0meg
  let fwin = 50k
  let tsettle = 2u
  let tstep = 2n
else
  compose freqs values 300 400 500 600 700 800 1000 1200 1500 2000 3000
  let fs = 1 + 9*(code ge 8)
  let freqs = freqs*fs
  let fwin = 50*fs
  let tsettle = 1m/fs
  let tstep = 10u/fs
end
let ntone = length(freqs)

* The tones start from zero, in sine phase, as SETTLE falls. With phases spread in the sources
* the input held a DC level before the start, and the model stopped (time step too small, with the
* trapezoidal rule) as the decoder's outputs turned the tap on at 1 ns. At the nominal gain the 100 kHz tone is 200 uV at the outputs, each tone of the comb
* 2 uV, and each tone of part 2 1 mV: the model's OTA slews at its pole times its swing
* (2 pi 7.1 kHz 0.9 V, 0.04 V/us), and the slopes of all the tones, added up, stay some 30 times
* below that.
* The 100 kHz tone, two bins from DC, is the one that the offset loop's residual drift leaks into:
* at 2 uV it read 0.06 dB high against an AC analysis.
let step = code - 8*(code ge 8)
let step = step - (step gt 5)*(step - 5)
let tset = 10.01u
let k = 0
while k lt ntone
  let f = freqs[k]
  let amp = (part eq 1)*(2u + 198u*(k eq 0)) + (part eq 2)*1m
  let amp = amp/10^(0.3*step)
  let kk = k + 1
  alter v$&kk sin = [ 0 $&amp $&f $&tset ]
  let k = k + 1
end

let tstop = tset + tsettle + 1/fwin
tran $&tstep $&tstop 0 $&tstep

let tend = time[length(time) - 1]
echo "tend $&tend $&tstop"

* the decoder's outputs at the model's pins, at the end, as 0, 1, or 0.5 for a level between
let n = length(time) - 1
foreach pin hi s4 s3 s2 s1 s0 t5 t4 t3 t2 t1 t0
  let lv = v($pin)[n]/vsup
  let lv_$pin = (lv gt 0.9) + 0.5*(lv ge 0.1)*(lv le 0.9)
end
echo "pins $&lv_hi $&lv_s4 $&lv_s3 $&lv_s2 $&lv_s1 $&lv_s0 $&lv_t5 $&lv_t4 $&lv_t3 $&lv_t2 $&lv_t1 $&lv_t0"

* Hann window over the last 1/fwin, zero before it
let t1 = tset + tsettle
let hann = (time ge t1)*(0.5 - 0.5*cos(2*pi*fwin*(time - t1)))
let vin = v(inp,inn)*hann
let vout = v(outp,outn)*hann
let k = 0
while k lt ntone
  let f = freqs[k]
  let ci = integ(vin*cos(2*pi*f*time))
  let si = integ(vin*sin(2*pi*f*time))
  let co = integ(vout*cos(2*pi*f*time))
  let so = integ(vout*sin(2*pi*f*time))
  let pin = ci[n]^2 + si[n]^2
  let pout = co[n]^2 + so[n]^2
  let gdb = db(sqrt(pout/pin))
  echo "tone $&f $&gdb"
  let k = k + 1
end
echo "tones $&ntone"
.endc
.end
