amidcoc distortion bench: 200 kHz at 0.8 Vpp differential output, 30 dB, both ranges
.include $ROOT/cells/amidcoc.spice
.option num_threads=1

* the decoder's state for the nodeset: the pins below select 30 dB
.param code=5
.param range=0 ftone=200k

* 9.55 mV peak a leg (19.1 mV differential) at the source gives 12.65 mV at the pins and
* 0.4 V peak (0.8 Vpp) differential at the output
.param atone=9.55m

VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}
IBIAS vdd ibias 10u

* 1 kOhm differential source, 20 mV offset and the tone
VCM cm 0 {vdd/2}
VSP emfp cm SIN(10m {atone} {ftone})
VSN emfn cm SIN(-10m {-atone} {ftone})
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

* demodulators at the tone and its third harmonic, bench only
B1S d1s 0 V = v(outp,outn)*sin(6.283185307*ftone*time)
B1C d1c 0 V = v(outp,outn)*cos(6.283185307*ftone*time)
B3S d3s 0 V = v(outp,outn)*sin(3*6.283185307*ftone*time)
B3C d3c 0 V = v(outp,outn)*cos(3*6.283185307*ftone*time)

.save v(outp) v(outn) v(xdut.xp) v(xdut.xn) v(xdut.xa2.tail) v(d1s) v(d1c) v(d3s) v(d3c) v(xdut.settle)

.control
* where the op's stepping fails, ngspice's last resort is a transient from a supply already up;
* 60 us of it, past the power-up settle pulse, returns the working state rather than the pulse's
* (benches' notes, the operating point)
optran 1 1 1 100n 60u 0
* the nodeset's values for this corner's temperature (benches/stage_nodeset.inc)
alterparam ns_temp = $temp
foreach hp 0 1
  alterparam range = $hp
  reset
  tran 50n 250u 0 50n
  * the transient starts from the operating point, whose settle pulse must be off
  * (benches/settle_check.ngs says why)
  let settle_v = v(xdut.settle)[0]
  echo "settle_v = $&settle_v"
  meas tran h1s integ v(d1s) from=200u to=250u
  meas tran h1c integ v(d1c) from=200u to=250u
  meas tran h3s integ v(d3s) from=200u to=250u
  meas tran h3c integ v(d3c) from=200u to=250u
  let outcm_v = (v(outp)+v(outn))/2
  let xcm_v = (v(xdut.xp)+v(xdut.xn))/2
  let offset_v = v(outp)-v(outn)
  meas tran outcm avg outcm_v from=200u to=250u
  meas tran xcm avg xcm_v from=200u to=250u
  meas tran offset avg offset_v from=200u to=250u
  meas tran a2_tail_v min v(xdut.xa2.tail) from=200u to=250u
  let suppression_db = 20*log10(sqrt(h1s^2+h1c^2)/sqrt(h3s^2+h3c^2))
  let out_vpp = 4*sqrt(h1s^2+h1c^2)/50u
  let x_shift_mv = (outcm - xcm)*1000
  let offset_mv = abs(offset)*1000
  echo "suppression_db = $&suppression_db"
  echo "out_vpp = $&out_vpp"
  echo "x_shift_mv = $&x_shift_mv"
  echo "offset_mv = $&offset_mv"
  echo "a2_tail_v = $&a2_tail_v"
end
.endc
.end
