amidcoc_bias alone: each output's copy of IBIAS, and the settle pulse after a 10 us supply ramp
* 10 uA into IBIAS, each output held at 0.6 V by a source that reads its current; VCM is read
* against half the supply. Then the supply, IBIAS and the outputs' sources ramp up together from
* zero in 10 us, and SETTLE's pulse is timed from the end of the ramp to its fall through half the
* supply, with nothing on SETTLE but the cell's own wiring.
.option num_threads=1

.param ramp=10u
VDD vdd 0 dc {vdd} PWL(0 0 {ramp} {vdd})
IBIAS vdd ibias dc 10u PWL(0 0 {ramp} 10u)
VOTA ib_ota 0 dc 0.6 PWL(0 0 {ramp} 0.6)
VA2 ib_a2 0 dc 0.6 PWL(0 0 {ramp} 0.6)
VREP ib_rep 0 dc 0.6 PWL(0 0 {ramp} 0.6)
XDUT vdd 0 ibias vcm ib_ota ib_a2 ib_rep settle amidcoc_bias

.control
set num_threads=1
op
if length(v(vdd)) = 1
  let r_ota = i(vota) / 10u
  let r_a2 = i(va2) / 10u
  let r_rep = i(vrep) / 10u
  let vcm_err_mv = abs(v(vcm) - v(vdd) / 2) * 1e3
  let settle_op_v = v(settle)
  * the row's figure, once for each output
  echo "copy_ratio = $&r_ota"
  echo "copy_ratio = $&r_a2"
  echo "copy_ratio = $&r_rep"
  echo "ota_ratio = $&r_ota"
  echo "a2_ratio = $&r_a2"
  echo "rep_ratio = $&r_rep"
  echo "vcm_err_mv = $&vcm_err_mv"
  echo "settle_op_v = $&settle_op_v"
else
  echo "bias_block: the operating point failed"
end

tran 0.05u 80u
* half the supply at the end of the run, in the transient's own plot
let vh = v(vdd)[length(v(vdd)) - 1] / 2
let tfall = -1
let thigh = -1
meas tran thigh when v(settle)=vh rise=1
meas tran tfall when v(settle)=vh fall=last
if tfall > thigh and thigh > 0
  let settle_pulse_us = (tfall - 10u) * 1e6
  echo "settle_pulse_us = $&settle_pulse_us"
else
  echo "bias_block: no settle pulse after the ramp"
end
.endc
.end
