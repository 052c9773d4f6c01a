amidcoc offset ceiling: residual output offset at 30 dB against the source offset
.include $ROOT/cells/amidcoc.spice
.option num_threads=1

* the decoder's state for the nodeset: the pins below select 30 dB
.param code=5
.param range=0 offset=20

VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}
IBIAS vdd ibias 10u

* 1 kOhm differential source, offset in mV swept
VCM cm 0 {vdd/2}
VSP emfp cm {offset*0.5m}
VSN emfn cm {-offset*0.5m}
RSP emfp inp 500
RSN emfn inn 500

* digital pins: GAIN = 5, HPSEL from range, through 1 kOhm
VHIGH high 0 {vdd}
VHP hp 0 {vdd*range}
RG0 high gain0 1k
RG1 0 gain1 1k
RG2 high gain2 1k
RHP hp hpsel 1k

XDUT vdd 0 inp inn outp outn ibias gain0 gain1 gain2 hpsel amidcoc
.include $ROOT/benches/stage_nodeset.inc

* loads
CLP outp 0 1p
CLN outn 0 1p
RLP outp mid 20k
RLN outn mid 20k

.control
* the nodeset's values for this corner's temperature (benches/stage_nodeset.inc)
alterparam ns_temp = $temp
foreach mv 20 26 30 40 45 50 55 60 70
  alterparam offset = $mv
  reset
  op
  let residual_mv = abs(v(outp)-v(outn))*1000
  let a2_diff_mv = abs(v(xdut.aop)-v(xdut.aon))*1000
  let source_mv = $mv
  echo "source_mv = $&source_mv"
  echo "residual_mv = $&residual_mv"
  echo "a2_diff_mv = $&a2_diff_mv"
end
.endc
.end
