# Benches

Every bench is a plain ngspice deck in `benches/`, run by `signoff` at the five corners of the
specification. The source is 500 Ohm a leg at VDD/2 with 20 mV of differential offset, each output
carries 1 pF to VSS and 20 kOhm to a mid-supply node, IBIAS is 10 uA taken from VDD, and the
digital pins are driven through 1 kOhm. Gains are taken from the input pins.

| Bench | Analysis | Figures |
|---|---|---|
| `offset` | operating point at 30 dB, both ranges, 30 mismatch samples a corner | `residual_mv`, `x_minus_out_p_mv`, `x_minus_out_n_mv` |
| `leakage` | operating point at 30 dB, low range, nominal devices; each chain's resistance from +-0.1 nA | `leak_p_na`, `leak_n_na`, `leak_diff_na`, `rc_low_mohm` |
| `hpf` | AC at each gain and range | `low_khz`, `high_khz`, `spread_low`, `spread_high`, `tap_share_pct`, `ron_rd_ohm` |
| `hpf_mismatch` | AC at 30 dB, both ranges, 30 mismatch samples a corner | `low_khz`, `high_khz`, `settle_v`; at each range's operating point the outputs' common mode less VCM (`cm_low_mv`, `cm_high_mv`) and the OTA's slow common-mode source current (`slow_low_ua`, `slow_high_ua`) |
| `gain` | AC at 100 kHz at each gain and range | `error_db` |
| `bandwidth` | AC at 30 dB | `f3db_mhz` |
| `ota_loop` | OTA loop gain at 0 dB, differential and common mode | `pm_dm_deg`, `pm_cm_deg`, `ron_tap_ohm`, `ron_shunt_ohm` |
| `dcoc_amp_loop` | A2's loop through C0 and its CMFB loop, GAIN 0 and 5, both ranges | `pm_dm_deg`, `pm_cm_deg` |
| `dcoc_loop` | offset-cancellation loop gain at each gain and range and in the settle mode | `pm_deg`, `phase_lf_deg`, `fc_khz`, `gain_lf_db`, `min_phase_deg` |
| `replica_loop` | replica loop gain, VGC and Rc from a DC test current | `pm_deg`, `vgc_v`, `headroom_v`, `rc_mohm`, `rc_high_mohm` |
| `noise` | .noise at 30 dB, 1 MHz | `input_nv` (to the source EMF), `input_pin_nv`, `ron_tap_ohm` |
| `supply` | transient, idle current after power-up | `current_ma` |
| `hd3` | transient from the operating point, 200 kHz at 0.8 Vpp output, both ranges | `suppression_db`, `out_vpp`, `x_shift_mv`, `a2_tail_v`, `offset_mv` |
| `startup` | 10 us supply ramp with X at 0 V, HPSEL 0 and 1, GAIN 0 and 5, and a 1 ms ramp at GAIN 5, low range; 250 us past each ramp | `settle_us` (from the start of the 10 us ramp), `settle_slow_us` (from the end of the 1 ms ramp), `settle_pulse_us` |
| `main` | power-up transient at 30 dB, high range, 20 mV offset and a 100 kHz tone | `offset_mv`, `gain_error_db` |
| `supply_ripple`, `supply_step`, `supply_ripple_up` | power-up transient at 30 dB, low range, then at 300 us a 2 mVpp 100 kHz ripple or a 10 mV step in 1 us on the supply, or (`supply_ripple_up`) the same ripple from t = 0, through the ramp; a 1 mV peak 2 kHz tone from 60 us, read over 500 to 1000 us (`benches/tone_gain.ngs`) and placed on the AC curve at the operating point (`benches/supply_disturb.inc`) | `settle_v` (from the disturbance on, over the tone's window in `supply_ripple_up`), `corner_khz`, `corner_ac_khz`, `gain2k_db`, `offset_mv`, `settle_op_v` |
| `steps` | transient from the operating point at 0 dB: 50 mV source common-mode step, 20 uA common-mode pulse, 50 mV differential step, 0.5 mA pulses into each rail | `cm_step_peak_mv`, `cm_step_settle_us`, `cm_pulse_peak_mv`, `cm_pulse_settle_us`, `dm_overshoot_pct`, `dm_settle_us`, `sat_low_recover_us`, `sat_high_recover_us` |
| `ota_block` | the OTA alone, its loop opened above a microhertz by a DC servo, loaded by the gain string (32 kOhm), the pins (20 kOhm, 1 pF) and 0.3 pF | `dc_gain_db`, `gbw_mhz` (gain times frequency at 1 MHz), `unity_mhz` |
| `ota_headroom` | the OTA as in `ota_block`, operating point; schematic only, for it reads device quantities | each first-stage device's Vds less Vdsat (`*_margin_mv`) |
| `ota_slow_range` | the OTA as in `ota_block`, a current drawn from or pushed into the load gate GATE; with mismatch samples | XMSLS's current at the operating point (`slow_ua`) and the current either way at which the outputs' common mode has moved 10 mV (`up_ua`, `down_ua`) |
| `a2_gain` | A2 alone with its CMFB, opened above a microhertz by a DC servo, 5 pF and 20 kOhm a side | `a0_db`, `gbw_hz` |
| `c0_cap` | C0's two sides, AC | `c_pf` (each side), `mismatch_pct` |
| `plain_op` | the stage in a plain testbench (no nodeset, the configuration's options), operating point at GAIN 0 and 5, both ranges (`scripts/plain_op.tcl`) | `op_iterations`, `settle_v` (each case), `stepped_cases`, `fallback_cases` |
| `model_corners` | the model's high-pass corners with its parameters from the blocks at the corner (`scripts/model_bench.tcl corners`) | `model_low_khz`, `model_high_khz` |
| `rc_chain_block` | the chain alone, extracted: resistance per unit with the gate 0.4 V above both ends | `rc_unit_kohm` |
| `replica_block` | the replica alone, extracted: a chain unit at VGC against the bridge's units | `unit_vs_rr_pct` |
| `bias_block` | the bias cell alone, extracted: each output's current over IBIAS; the settle pulse after ramps of 10 us, 100 us, 300 us and 1 ms; after a 10 us ramp, a ripple, a step and dips of the supply; the pulse with a 1 mVpp and a 2 mVpp 100 kHz ripple from the start of the ramp | `copy_ratio`, `settle_pulse_us`, `pulse_dropouts`, `settle_after_v`, `rearm_v`, `poweron_level_v`, `ripple1_pulse_us`, `ripple2_pulse_us` |

## Breaking the loops

Every loop-gain bench uses the double injection of Middlebrook, combined as Tian does, at a point
where a 0 V source changes nothing at DC, so the operating point is that of the closed loop and the
loading of both sides is included. Each bench names the driving node, the loaded node and the
current through its probe, and sources one combination, `benches/loop_gain.ngs`, which prints the
margin, the crossover, the gain and phase at the first point, and the lowest phase where the gain is
above 0 dB. `make test` runs that script on known loops (T = 4 single-ended and differential, and
T = -4), tight enough to catch a sign or a factor of 2. The sweeps start at 0.01 Hz, below every
pole of the offset loop.

Two loops read -180 deg at DC, and both are harmless:

- `ota_loop`, differential (-180 deg, 90 dB). With the OTA's outputs broken, nothing holds OUTP:
  OUTP drives X through Rc, A2 integrates X onto its output, and Rd carries that into the tap,
  which the Rb part of the string returns to OUTP with the same sign. That local loop is the offset
  loop seen from the wrong side; it runs away only while the OTA's outputs are cut. In the stage
  the OTA holds OUTP, and the offset loop is negative (`dcoc_loop`). The broken system has one
  pole in the right half plane, so the measured return ratio must go round -1 once, which it does
  as its phase returns from -180 deg to cross 0 dB with 74 deg and more of margin. `steps` shows a
  differential step without overshoot at every corner.
- `ota_loop`, common mode (-180 deg, 78 dB). With the CMFB broken, the input common mode follows
  the output common mode through the strings, and the OTA's first stage returns it with a gain of
  about +17, from the tail's output conductance and a 0.1% mismatch of the tail current's split
  between the pair and the load reference (the design review's table gives the analysis). That
  path carries about 0.1 uA per volt, against the tens of microamperes the CMFB commands, so a
  saturated CMFB still restores the common mode. `steps` drives both outputs into each rail with
  0.5 mA and the common mode recovers within a few microseconds at every corner.

- `ota_loop`, differential: a 0 V source in series with each OTA output, between the OTA's pins and
  the net that carries the loads, gain network and chain, with an antisymmetric voltage run and an
  antisymmetric current run into the OTA side.
- `ota_loop`, common mode: a 0 V source across the OTA's 2 kOhm CMFB gate resistor between its
  SENSE and SENSEG nets. The source shorts the resistor, so the measured loop leaves out the pole
  of that resistor with the CMFB pair's gate (near 1 GHz, the cell's comment), which would lower
  the margin by atan(fc/1 GHz) at the crossover fc; everything else of the loop is in place.
- `dcoc_amp_loop`, differential: the probe sits in series with A2's inputs, between node X (chain
  and C0 side) and A2's input pins, so the loop through C0 is measured with X fed through Rc and A2
  loaded by Rd and C0.
- `dcoc_amp_loop`, common mode: the probe across A2's 1 kOhm gate resistor between SENSE and SENSEG.
- `dcoc_loop`: the probe sits between A2's outputs and the Rd network's inputs, so the loop through
  OTA, chain, A2 and Rd is measured with A2's own C0 loop closed. The settle mode is forced by taking
  the chain's SETTLE pin off the bias timer and driving it high through 1 kOhm.
- `replica_loop`: the whole stage, with the break inside the replica, between its amplifier's
  output and the 2 kOhm isolation resistor to VGC. The series voltage is applied as its Norton
  equivalent, a current VZ/RG out of the amplifier's output and into VGC, so nothing is inserted in
  the loop; the loaded side then sits at V(VA) + VZ behind the resistor.

`ota_loop`, `hpf`, `dcoc_amp_loop`, `dcoc_loop` and `replica_loop` repeat the instance list of
`amidcoc` with their probes in place, so they must follow any change to the top level. Benches that
reach inner nets by name (the OTA's and A2's SENSE and SENSEG, A2's TAIL and CMCTRL, the OTA's GATE,
X) find them labelled in the drawn cells.

## The operating point

The configurations set `rshunt=3e11`, 300 GOhm from every node to ground, which the datasheet asks
of a user too, and every stage bench starts its operating point from a nodeset of the working
state at its corner (`benches/stage_nodeset.inc`, `benches/flat_nodeset.inc`, generated by
`make nodeset` from the bench `nodeset_probe`): the stage's loop and bias nets and the IBIAS pin's
net, the named inner
nets of the OTA, A2 and the bias cell, the chains' unit nodes, a value a corner picked by supply and
temperature and a value a range where a net moves with it, and the decoder's lines from the
bench's `code` and `range`. A bench sets `alterparam ns_temp = $temp` before its first analysis;
`startup` sets `ns_on = 0` for its transients, which with `uic` start from the nodeset. A nodeset
only starts the solver; the solution is the circuit's, and a guess that misses (another corner, a
fault, a drawn chain) leaves ngspice to step its sources as it does without one. `main` and
`supply` power up from 0 V and include none; `supply_ripple`, `supply_step` and `supply_ripple_up`
include it for their AC operating point and set `ns_on = 0` for the transient that powers the stage up from 0 V. After a change to a cell, `make nodeset` writes the
files again; a stale file only slows the operating points.

- Newton from ngspice's default start (every node at 0 V) fails for the stage at every corner, and
  at fast_cold even for each block alone and for the kit's standard cells of the decoder (design
  notes, the review of the second landing). `plain_op` counts it in a plain testbench with no
  nodeset: its row `plain_op_newton` stays in `signoff/pending` with the iteration counts.
- Without the shunts, source stepping stops on a singular matrix at a low supply at fast_cold and
  gmin stepping stalls, and ngspice falls back to a transient op with the supply already up, which
  leaves the settle timer's RAMP charged: the op returns with SETTLE high, the chains bypassed, and
  a high-pass corner of 61 kHz. With the shunts, `plain_op`'s rows `plain_op_fallback` and
  `plain_op_settle` judge the plain testbench at GAIN 0 and 5 in both ranges at every corner.
- From the nine-net nodeset of the landings before, every stage op went through failed Newton and
  about 2000 iterations of gmin stepping, and 2 of 150 mismatch samples fell back; from the
  generated nodeset Newton converges in 37 to 49 iterations on the samples tried (design notes,
  operating point and CI time). Under mismatch at fast_cold the stepping route matters where the
  guess misses: without the nodeset, with gmin stepping skipped (`gminsteps=0`) or with ngspice's
  KLU solver, 5 to 15 of 18 to 30 samples of `hpf_mismatch` fell back, so the configuration keeps
  gmin then source stepping and the default solver.
- Where the stepping still fails (one fast_cold sample of 30 with the segment strings), ngspice's
  last resort is a transient op from a supply already up, 10 us long by default, which returns the
  power-up state. The AC benches and the transients that start from an op set it to 60 us
  (`optran 1 1 1 100n 60u 0`), past the settle pulse, so it returns the working state 60 us after
  power-up; signoff notes such a fallback in its report. `offset` keeps its 1 ms run-on.
- The shunts draw about 2 pA at mid-supply from each node, a third of the gate current of the
  chains; `leakage` takes them away (`.options rshunt=1e30`, a later option wins) and checks its
  ops' settle pulse.
- Every bench that starts from the stage's operating point prints `settle_v`, the settle pulse
  there, and a row of its own (`settle_off_*`, at most 0.3 V) fails where an op came back in the
  power-up state. The AC benches read it from the operating point that ngspice keeps behind each
  analysis (`.options keepopinfo`, `benches/settle_check.ngs`); `noise` after its own op, `steps`
  and `hd3` at the start of their transients, `offset` after each op (it runs a case on for 1 ms
  where SETTLE is high, and prints `op_fallback`), and `supply_ripple`, `supply_step` and
  `supply_ripple_up` after the op of their AC analysis, as `settle_op_v`, since their `settle_v` is
  the pulse after the disturbance.
