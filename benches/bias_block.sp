amidcoc_bias alone: each output's copy of IBIAS, the settle pulse, and the supply after power-up
* 10 uA into IBIAS, each output held at 0.6 V by a source that reads its current; VCM is read
* against half the supply. Then the supply, IBIAS and the outputs' sources ramp up together from
* zero in 10 us, 100 us, 300 us and 1 ms, and SETTLE's pulse is timed from the end of each ramp to
* its fall through half the supply, with nothing on SETTLE but the cell's own wiring. After a 10 us
* ramp the supply is disturbed at 150 us: a 2 mVpp 100 kHz ripple, a 10 mV step in 1 us, or a dip
* for 20 us (1 us down, 10 us back up) to levels from 1.0 V down to 0.3 V; the highest level that
* fires the pulse again is the power-on level. Last, a 1 mVpp and a 2 mVpp 100 kHz ripple ride on
* the supply from the start of a 10 us ramp, and the pulse is timed from the end of the ramp (1e4 us
* where it has not ended 290 us later).
.option num_threads=1

.param ramp=10u dist=-1 vlow=0.3 ramp_ripple=1m
VDC vdc 0 dc {vdd} PWL(0 0 {ramp} {vdd})
VRIP vrip vdc dc 0 SIN(0 {dist == 0 ? 1m : (dist == 3 ? ramp_ripple : 0)} 100k {dist == 3 ? 0 : 150u})
VDD vdd vrip dc 0 PWL(0 0 150u 0 151u {dist == 1 ? 10m : (dist == 2 ? vlow - vdd : 0)}
+ 171u {dist == 1 ? 10m : (dist == 2 ? vlow - vdd : 0)} 181u {dist == 1 ? 10m : 0})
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

* the pulse after each ramp; a pulse that falls through half the supply before the ramp ends, or
* that does not outlast the ramp, has dropped out
foreach r 10u 100u 300u 1m
  alterparam ramp = $r
  reset
  let tstop = $r + 80u
  tran 0.05u $&tstop 0 0.2u
  let vh = v(vdd)[length(v(vdd)) - 1] / 2
  let tfall = -1
  let tfirst = -1
  meas tran tfirst when v(settle)=vh fall=1
  meas tran tfall when v(settle)=vh fall=last
  if tfall > $r
    let settle_pulse_us = (tfall - $r) * 1e6
    echo "settle_pulse_us = $&settle_pulse_us"
    if tfirst < $r
      echo "bias_block: the pulse dropped out during the $r ramp"
      echo "pulse_dropouts = 1"
    else
      echo "pulse_dropouts = 0"
    end
  else
    echo "bias_block: no settle pulse after the $r ramp"
    echo "pulse_dropouts = 1"
  end
end

* the supply after a 10 us ramp: SETTLE after the ripple and the step, then the dips
alterparam ramp = 10u
foreach d 0 1
  alterparam dist = $d
  reset
  tran 0.05u 300u 0 0.1u
  meas tran settle_max max v(settle) from=151u to=300u
  echo "settle_after_v = $&settle_max"
end
alterparam dist = 2
set level = 0
foreach v 1.0 0.95 0.9 0.85 0.8 0.75 0.7 0.65 0.6 0.55 0.5 0.45 0.4 0.35 0.3
  alterparam vlow = $v
  reset
  tran 0.05u 300u 0 0.1u
  meas tran settle_max max v(settle) from=182u to=300u
  let vh = v(vdd)[length(v(vdd)) - 1] / 2
  if settle_max > vh and $v > $level
    set level = $v
  end
  if $v = 0.3
    echo "rearm_v = $&settle_max"
  end
end
echo "poweron_level_v = $level"

* the ripple from the start of the ramp, 1 mVpp and 2 mVpp
alterparam dist = 3
foreach a 0.5m 1m
  alterparam ramp_ripple = $a
  reset
  tran 0.05u 300u 0 0.1u
  let vh = v(vdd)[length(v(vdd)) - 1] / 2
  let pulse_us = 1e4
  meas tran settle_end max v(settle) from=250u to=300u
  if settle_end < vh
    meas tran tfall when v(settle)=vh fall=last
    let pulse_us = (tfall - 10u) * 1e6
  end
  if $a = 0.5m
    echo "ripple1_pulse_us = $&pulse_us"
  else
    echo "ripple2_pulse_us = $&pulse_us"
  end
end
.endc
.end
