amidcoc offset bench: residual output offset at 30 dB, both ranges, operating point
.include $ROOT/cells/amidcoc.spice
.option num_threads=1

* the decoder's state for the nodeset: the pins below select 30 dB
.param code=5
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
* the nodeset's values for this corner's temperature (benches/stage_nodeset.inc)
alterparam ns_temp = $temp
foreach hp 0 1
  alterparam range = $hp
  reset
  op
  let residual_mv = abs(v(outp)-v(outn))*1000
  let x_minus_out_p_mv = (v(xdut.xp)-v(outp))*1000
  let x_minus_out_n_mv = (v(xdut.xn)-v(outn))*1000
  * An op that ngspice could only reach by its transient-op fallback returns with the settle pulse
  * on (benches' notes, the operating point), which is not the DC state. Such a case runs on from
  * there for 1 ms at the full supply, past the pulse's end (about 25 us) and about five time
  * constants of the low range's loop, and is read at the end; op_fallback says which.
  set op_fallback = 0
  if v(xdut.settle) > v(vdd)/2
    set op_fallback = 1
    echo "offset: hpsel $hp: the operating point came back with SETTLE high; read after 1 ms"
    tran 2u 1m
    let e = length(time) - 1
    let residual_mv = abs(v(outp)[e]-v(outn)[e])*1000
    let x_minus_out_p_mv = (v(xdut.xp)[e]-v(outp)[e])*1000
    let x_minus_out_n_mv = (v(xdut.xn)[e]-v(outn)[e])*1000
    let settle_end = v(xdut.settle)[e]
    if settle_end > v(vdd)[0]/2
      echo "offset: hpsel $hp: SETTLE still high after 1 ms"
      let residual_mv = 1e3
    end
  end
  echo "op_fallback = $op_fallback"
  echo "residual_mv = $&residual_mv"
  echo "x_minus_out_p_mv = $&x_minus_out_p_mv"
  echo "x_minus_out_n_mv = $&x_minus_out_n_mv"
end
.endc
.end
