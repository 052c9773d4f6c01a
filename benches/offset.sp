amidcoc offset bench: residual output offset at 30 dB, both ranges, operating point
.include cells/amidcoc.spice
.option num_threads=1

.param range=0

VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}
IBIAS vdd ibias 10u

* 1 kOhm differential source, 20 mV offset
VCM cm 0 {vdd/2}
VSP emfp cm 10m
VSN emfn cm -10m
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
* each side's leakage into X is printed by the leakage bench, without mismatch
foreach hp 0 1
  alterparam range = $hp
  reset
  op
  let residual_mv = abs(v(outp)-v(outn))*1000
  let x_minus_out_p_mv = (v(xdut.xp)-v(outp))*1000
  let x_minus_out_n_mv = (v(xdut.xn)-v(outn))*1000
  echo "residual_mv = $&residual_mv"
  echo "x_minus_out_p_mv = $&x_minus_out_p_mv"
  echo "x_minus_out_n_mv = $&x_minus_out_n_mv"
end
.endc
.end
