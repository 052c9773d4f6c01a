amidcoc model block: the stage's output offset at 30 dB in the low range, signed, for the model
.include $ROOT/cells/amidcoc.spice
.option num_threads=1

VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}
IBIAS vdd ibias 10u

* 1 kOhm differential source, 20 mV offset
VCM cm 0 {vdd/2}
VSP emfp cm 10m
VSN emfn cm -10m
RSP emfp inp 500
RSN emfn inn 500

* digital pins: GAIN = 5, HPSEL = 0, through 1 kOhm
VHIGH high 0 {vdd}
RG0 high gain0 1k
RG1 0 gain1 1k
RG2 high gain2 1k
RHP 0 hpsel 1k

XDUT vdd 0 inp inn outp outn ibias gain0 gain1 gain2 hpsel amidcoc
* the decoder's state for the nodeset: the pins select 30 dB, low range
.param code=5 range=0
.include $ROOT/benches/stage_nodeset.inc

* loads
CLP outp 0 1p
CLN outn 0 1p
RLP outp mid 20k
RLN outn mid 20k

.control
* the nodeset's values for this corner's temperature (benches/stage_nodeset.inc)
alterparam ns_temp = $temp
reset
op
* an op that came back with the settle pulse on is not the DC state (the offset bench's note)
if v(xdut.settle) > v(vdd)/2
  echo "model_offset: the operating point came back with SETTLE high"
  quit 1
end
let offset_mv = (v(outp)-v(outn))*1000
echo "offset_mv = $&offset_mv"
.endc
.end
