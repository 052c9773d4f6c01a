# Benches

Every bench is a plain ngspice deck in `benches/`, run by `signoff` at the five corners of the
specification. The source is 500 Ohm a leg at VDD/2 with 20 mV of differential offset, each output
carries 1 pF to VSS and 20 kOhm to a mid-supply node, IBIAS is 10 uA taken from VDD, and the
digital pins are driven through 1 kOhm. Gains are taken from the input pins.

| Bench | Analysis | Figures |
|---|---|---|
| `offset` | operating point at 30 dB, both ranges, 30 mismatch samples a corner | `residual_mv`, `x_minus_out_p_mv`, `x_minus_out_n_mv` |
| `hpf` | AC at each gain and range | `low_khz`, `high_khz`, `spread_low`, `spread_high`, `tap_share_pct`, `ron_rd_ohm` |
| `hpf_mismatch` | AC at 0 and 30 dB, both ranges, 30 mismatch samples a corner | `low_khz`, `high_khz` |
| `gain` | AC at 100 kHz at each gain and range | `error_db` |
| `bandwidth` | AC at 30 dB | `f3db_mhz` |
| `ota_loop` | OTA loop gain at 0 dB, differential and common mode | `pm_dm_deg`, `pm_cm_deg`, `ron_tap_ohm`, `ron_shunt_ohm` |
| `dcoc_amp_loop` | A2's loop through C0 and its CMFB loop, GAIN 0 and 5, both ranges | `pm_dm_deg`, `pm_cm_deg` |
| `dcoc_loop` | offset-cancellation loop gain at each gain and range and in the settle mode | `pm_deg`, `phase_lf_deg`, `fc_khz`, `gain_lf_db` |
| `replica_loop` | replica loop gain, VGC and Rc from a DC test current | `pm_deg`, `vgc_v`, `headroom_v`, `rc_mohm`, `rc_high_mohm` |
| `noise` | .noise at 30 dB, 1 MHz | `input_nv` (to the source EMF), `input_pin_nv`, `ron_tap_ohm` |
| `supply` | transient, idle current after power-up | `current_ma` |
| `hd3` | transient from the operating point, 200 kHz at 0.8 Vpp output, both ranges | `suppression_db`, `out_vpp`, `x_shift_mv`, `a2_tail_v`, `offset_mv` |
| `startup` | 10 us supply ramp with X at 0 V, HPSEL 0 and 1, GAIN 0 and 5 | `settle_us` |
| `main` | power-up transient at 30 dB, high range, 20 mV offset and a 100 kHz tone | `offset_mv`, `gain_error_db` |

## Breaking the loops

Every loop-gain bench uses the double injection of Middlebrook, combined as Tian does, at a point
where a 0 V source changes nothing at DC, so the operating point is that of the closed loop and the
loading of both sides is included.

- `ota_loop`, differential: a 0 V source in series with each OTA output, between the OTA's pins and
  the net that carries the loads, gain network and chain, with an antisymmetric voltage run and an
  antisymmetric current run into the OTA side.
- `ota_loop`, common mode: a 0 V source across the OTA's 2 kOhm CMFB gate resistor between its
  SENSE and SENSEG nets. The resistor carries only the current that circulates through the probe,
  so the break is exact.
- `dcoc_amp_loop`, differential: the probe sits in series with A2's inputs, between node X (chain
  and C0 side) and A2's input pins, so the loop through C0 is measured with X fed through Rc and A2
  loaded by Rd and C0.
- `dcoc_amp_loop`, common mode: the probe across A2's 1 kOhm gate resistor between SENSE and SENSEG.
- `dcoc_loop`: the probe sits between A2's outputs and the Rd network's inputs, so the loop through
  OTA, chain, A2 and Rd is measured with A2's own C0 loop closed. The settle mode is forced by taking
  the chain's SETTLE pin off the bias timer and driving it high through 1 kOhm.
- `replica_loop`: the break is inside the replica, between its amplifier's output and the 2 kOhm
  isolation resistor to VGC. The series voltage is applied as its Norton equivalent, a current
  VZ/RG out of the amplifier's output and into VGC, so nothing is inserted in the loop.

`ota_loop`, `hpf`, `dcoc_amp_loop` and `dcoc_loop` repeat the instance list of `amidcoc` with their
probes in place, so they must follow any change to the top level. Benches that reach inner nets by
name (the OTA's and A2's SENSE and SENSEG, A2's TAIL and CMCTRL, the OTA's GATE, X) need those nets
labelled once the cells are drawn.
