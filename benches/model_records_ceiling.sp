amidcoc model records: output offset at 30 dB in the low range against the source offset, on the model
.option num_threads=1 noinit

* scripts/model_records.tcl includes the corner's model_params.inc (amidcoc_params, vdd, temp)
* after the title line and runs this deck in the corner's folder.

VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}

* 1 kOhm differential source at VDD/2; VOFF is its offset, split half a leg as in offset_ceiling
VCM cm 0 {vdd/2}
VOFF voff 0 0
ESP emfp cm voff 0 0.5
ESN emfn cm voff 0 -0.5
RSP emfp inp 500
RSN emfn inn 500

* the decoder's lines at 30 dB: tap 5, no shunt, low range, settle pulse over
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0
VT4 t4 0 0
VT5 t5 0 {vdd}
VS0 s0 0 0
VS1 s1 0 0
VS2 s2 0 0
VS3 s3 0 0
VS4 s4 0 0
VHI hi 0 0
VSETTLE settle 0 0

NDUT vdd 0 inp inn outp outn t0 t1 t2 t3 t4 t5 s0 s1 s2 s3 s4 hi settle amidcoc_params

* loads
CLP outp 0 1p
CLN outn 0 1p
RLP outp mid 20k
RLN outn mid 20k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the source offset from 0 to 60 mV in 0.1 mV steps; the output offset, absolute, in mV
dc VOFF 0 60m 0.1m
let source_mv = v(voff)*1000
let residual_mv = abs(v(outp)-v(outn))*1000
wrdata ceiling.dat residual_mv
let np = length(source_mv)
echo "points = $&np"
.endc
.end
