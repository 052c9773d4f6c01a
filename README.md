# amidcoc

amidcoc is a baseband variable-gain stage for the zero-IF receiver of a sub-GHz wireless
microcontroller, in IHP SG13G2 on 1.2 V sg13_lv devices. It gives six gains from 0 to 30 dB in
6 dB steps, selected by static pins, and cancels the DC offset that arrives from the mixer with a
continuous-time feedback loop. No trim and no external capacitor are needed. The cancellation
loop's integrator is a 5 pF cap_cmim multiplied by the Miller effect of the DCOC amplifier A2, and
its resistor is a chain of triode sg13_lv devices held against an rppd reference by a replica
loop. The injection resistor Rd is a copy of the feedback resistor Rb at every gain, so the
high-pass corner Rb/(2π·C0·Rc·Rd)·A2/(1 + A2) does not move with gain. HPSEL selects a low
(0.6 to 1.5 kHz) or a high (6 to 15 kHz) range.

```
            GAIN[2:0] HPSEL
                 |     |
             [amidcoc_ctrl]--------- tap, shunt and range enables
                 |
 INP o--Ra_k--+--(tap switch)--+ AIP                      +--Rb_k--o OUTP --+--Rc chain--+ XP
              |                |  [ amidcoc_ota ]         |                 |            |
              |             R_sh,k 2-stage Miller, CMFB   |                 |   C0 (Miller)
              |                |                          |                 |  [ A2, CMFB ]
 INN o--Ra_k--+--(tap switch)--+ AIN                      +--Rb_k--o OUTN   |            |
              ^                                                             |            |
              +---- Rd_k (copy of Rb_k), into the tap node <---- A2 outputs +------------+
 [amidcoc_bias: IBIAS mirror, VCM, settle pulse]     [amidcoc_replica: MR1 against RR -> VGC]
```

## Results

Every figure below comes from `signoff run` of every configuration on commit e5ce8a5 (2026-12-25,
8 cores, outside CI; the `.ci/run` that followed is recorded below). Every configuration ended
SIGNOFF PASS but the stage's: 54 of 55 rows met and 3 of 3 planted faults caught. The row missed
is `plain_op_newton`, on `signoff/pending`; that run ended SIGNOFF FAIL only because the two
mismatch corner rows, met in it, were still on that list. The OTA, A2, C0, the chains, the
replica and the bias cell each passed alone with zero DRC errors, an LVS match and its row on the extracted netlist. In the stage the OTA, A2 and C0 are
simulated from their extracted layouts (capacitance only); the gain and Rd networks (not drawn),
the chains, the replica, the bias cell and the decoder from their schematic netlists. Every node
carries a 300 GOhm shunt to ground (`rshunt`, a user instruction of the datasheet). The worst
column is the worst of the five corners (and of the 30 mismatch samples where the row draws them).
The datasheet (`doc/datasheet.md`) has every row.

| Row | Limit | Worst, corner | Bench |
|---|---|---|---|
| Residual output offset at 30 dB, 30 mismatch samples | at most 6 mV | 1.27 mV, fast_hot | `offset` |
| High-pass corner, low range, six gains | 0.6 to 1.5 kHz | 0.788 kHz, slow_hot (1.179 kHz, fast_cold) | `hpf` |
| High-pass corner, high range, six gains | 6 to 15 kHz | 7.72 kHz, slow_hot (11.92 kHz, fast_cold) | `hpf` |
| High-pass corner, low range, 30 mismatch samples | 0.6 to 1.5 kHz | 0.733 kHz, slow_hot sample 26 (1.224 kHz, fast_cold) | `hpf_mismatch` |
| High-pass corner, high range, 30 mismatch samples | 6 to 15 kHz | 7.11 kHz, slow_cold sample 25 (12.40 kHz, fast_cold) | `hpf_mismatch` |
| Gain error at 100 kHz, each gain and range | within 0.5 dB | +0.084 dB, slow_hot | `gain` |
| -3 dB bandwidth at 30 dB, from the pins | at least 2.5 MHz | 3.67 MHz, slow_hot | `bandwidth` |
| OTA phase margin at 0 dB, differential | at least 55 deg | 75.6 deg, fast_hot | `ota_loop` |
| OTA phase margin at 0 dB, common mode | at least 55 deg | 66.0 deg, fast_cold | `ota_loop` |
| A2 phase margin through C0, differential | at least 45 deg | 80.7 deg, fast_hot | `dcoc_amp_loop` |
| A2 phase margin, common mode | at least 45 deg | 54.7 deg, fast_cold | `dcoc_amp_loop` |
| Offset-cancellation loop phase margin | at least 45 deg | 85.8 deg, fast_hot | `dcoc_loop` |
| Replica loop phase margin | at least 45 deg | 73.6 deg, fast_cold | `replica_loop` |
| Start-up from a 10 us supply ramp | at most 50 us | 16.7 us, slow_cold | `startup` |
| Start-up after a 1 ms supply ramp, from its end (project row) | at most 50 us | 0 us at every corner | `startup` |
| Input-referred noise at 1 MHz and 30 dB | at most 20 nV/rtHz | 14.6 nV/rtHz, fast_hot | `noise` |
| Supply current, idle, IBIAS included | at most 1.6 mA | 0.612 mA, typical only | `supply` |
| Main bench: settled output offset, typical / worst | at most 6 mV | 0.068 mV / 0.122 mV, slow_hot | `main` |
| Main bench: gain of the 100 kHz tone less 30 dB, typical / worst | within 0.5 dB | +0.033 dB / +0.078 dB, slow_hot | `main` |
| Model's high-pass corner against the transistors', each gain and range | at most 10% | 1.99%, slow_cold | `model` |
| Model's own high-pass corner, low / high range (project rows) | 0.6 to 1.5 / 6 to 15 kHz | 0.800 to 1.185 / 7.81 to 11.90 kHz | `model_corners` |
| Decoder's self-checking bench around the model: failed checks | 0 | 0 | `logic_bench` |
| Decoder's outputs still unknown in Icarus once the pins are driven | 0 | 0 | `logic_reset` |
| Decoder, routed: worst setup slack at slow / worst slack at fast, 5% derate | at least 0 ns | 9.81 ns / 8.15 ns | `flow` |
| Decoder, routed: violations left by detailed routing | 0 | 0 | `flow` |
| Common-mode recovery from VSS / VDD (project rows) | at most 10 us | 3.38 us, slow_hot / 5.43 us, slow_cold | `steps` |
| Differential step overshoot (project row) | at most 20% | 0.58%, fast_hot | `steps` |
| Plain testbench: fallbacks / settle pulse at the op (project rows) | 0 / at most 0.3 V | 0 / 5.4 uV | `plain_op` |
| Plain testbench: cases that needed stepping (project row) | 0 | 4 of 4 at every corner (pending) | `plain_op` |
| Settle pulse at each bench's operating point (project rows `settle_off_*`) | at most 0.3 V | 6.9 uV | every AC bench |
| Settle pulse after a 2 mVpp 100 kHz supply ripple / a 10 mV step in 1 us, 290 us after power-up (project rows) | at most 0.3 V | 5.4 uV / 5.4 uV, fast_hot | `supply_ripple`, `supply_step` |
| Low-range corner at 30 dB after the ripple / the step (project rows) | 0.6 to 1.5 kHz | 0.776 to 1.172 / 0.779 to 1.172 kHz | `supply_ripple`, `supply_step` |
| Settle pulse over 500 to 1000 us / low-range corner, with a 2 mVpp 100 kHz ripple from the start of the ramp (project rows) | at most 0.3 V / 0.6 to 1.5 kHz | 5.4 uV, fast_hot / 0.776 to 1.172 kHz | `supply_ripple_up` |
| HD3 at 200 kHz, 0.8 Vpp out, 30 dB (stretch, gates nothing) | at least 50 dB | 48.1 dB, fast_cold (missed) | `hd3` |
| Leakage into XP, nominal devices, no shunts (stretch, the plan's budget) | at most 0.2 nA | 0.373 nA, fast_hot (missed) | `leakage` |

The cells' own rows, on their extracted netlists: the OTA's gain-bandwidth 100.1 MHz at slow_hot
(at least 85), A2's gain 67.3 dB at slow_hot (at least 60), C0 4.50 to 5.50 pF a side (4.4 to 5.6),
a chain unit 123.9 to 386.3 kOhm (105 to 445), the replica's unit error 0.011 to 1.91% (-1.5 to
4.5) and the bias cell's copy ratio 0.998 to 1.032 (0.95 to 1.08); the bias cell's settle pulse
stays under 5.5 uV after a ripple or a step of the supply (at most 0.3 V), fires again after a dip
to 0.3 V (at least 0.9 V), ends 25.5 to 33.5 us after ramps of 10 us to 1 ms without dropping
out, and 28.2 to 32.8 us after a 10 us ramp with a 2 mVpp 100 kHz ripple on it from the start (at
most 50 us). The planted faults were all caught: the Rd strings crossed (`main_offset_typical`,
1107 mV), the range bypass at the wrong chain unit (`model_corner_high`, 22.8 kHz, a figure of
the model), the decoder's clamp at 6 (`logic_failures`) and one finger of A2's pair wired to the
other side (LVS of A2). No operating point of the run fell back to ngspice's transient op; outside
`plain_op` only the op of `ota_loop` at slow_cold stepped.

The crossings of the specification's ranges (`make crossings`, run of 2026-12-23 21:09,
`doc/crossings.md`, before the settle timer's power-on level) met every row at all six crossings
except the stretch row `x_leakage`. With the settle timer as it is now, `plain_op`, `startup`,
`supply_ripple`, `supply_step` and `supply_ripple_up` were run again at the five corners and the
six crossings (`signoff sim crossings/amidcoc.toml` on the design of 3ee96b9, schematic bias cell)
and met every row but the pending `plain_op_newton`; the other benches were not run at the
crossings again, and none of them at the crossings with the OTA's slow common-mode path of
e5ce8a5, whose own range `make ota-slow-range` covers at the crossings too (design notes, the slow
path's range). The model's records (`make model-records`, `doc/model_records.md`) give the
power-up and gain-step settling and the correctable offset; at slow_cold the model corrects up to
46.9 mV at the source, and the transistors without mismatch up to 45 mV, failing at 50 mV
(`make offset-ceiling`, schematic cells, run once outside CI before the OTA and A2 were drawn).

## Known weaknesses

- **Operating point.** ngspice reaches the stage's operating point in a plain testbench only by
  stepping its sources: Newton's first attempt from the default start fails at every corner, and
  at fast_cold even for each block alone and for the kit's standard cells of the decoder (`plain_op`,
  row `plain_op_newton` in `signoff/pending`). Without 300 GOhm shunts on every node
  (`.options rshunt=3e11`, a user instruction of the datasheet) the stepping fails at fast_cold
  and ngspice's fallback returns the power-up state (settle pulse on, corner 61 kHz). The stage
  benches start from a generated nodeset of the working state at each corner (`make nodeset`,
  `doc/benches.md`), from which Newton converges in tens of iterations; where it misses (a
  fast_cold mismatch sample now and then) ngspice steps, and where the stepping fails the AC
  benches give the fallback 60 us, past the settle pulse. Every bench that starts from an op has a
  row on the settle pulse there. At the crossing ff_wcs_cold, which CI does not run, 2 of 30
  samples of `hpf_mismatch` fail the stepping and the fallback returns with the pulse still on
  (corner near 54 kHz), on this design and on c974685 alike (`signoff/pending`, crossing_fallback).
- **Gain and Rd networks not drawn.** A first cut from short unit resistors made the stage's
  operating point more fragile and 1.8 times as slow per iteration; both networks stay on their
  schematics (`signoff/pending`, design notes). The top level is not drawn either: the wires
  between the cells carry estimated loads (`amidcoc_wires`).
- **High range's centring.** Under mismatch the high range's corner reached 12.76 to 12.89 kHz at
  fast_cold in two earlier runs of 30 samples, within 15% of its 15 kHz ceiling; in the signoff run
  of e5ce8a5 the samples span 7.11 to 12.40 kHz. Its spread leaves centring alone little room at
  15% a side (`signoff/pending`).
- **Stretch rows missed.** HD3 at 200 kHz reads below its 50 dB at fast_cold in the high range;
  the leakage into X exceeds the plan's 0.2 nA at fast_hot. Neither gates (results above).
- **Leakage difference at X.** The kit's gate current has no local mismatch, so the offset row does
  not contain it; the offset budget in `doc/design_notes.md` adds 10% of the leakage times Rc.
- **A2's layout.** Its first-stage loads and output devices are mirrored about the cell's axis, not
  common-centroid, so a gradient across the axis is not cancelled; the offset row draws only random
  mismatch.
- **Settle pulse.** Its detector compares the supply's mean slope, so a ripple from power-up does
  not hold the pulse on (`supply_ripple_up`, `bias_block`); once it has ended, ripple and steps
  leave it off (`supply_ripple`, `supply_step`), and a dip below the power-on level (0.4 to 0.8 V)
  fires it again. A larger ripple can still hold it, 8 mVpp at 100 kHz at the slow corners
  (datasheet, Supply ramp). The mismatch of its comparator and of its power-on level is not
  simulated.
- **Power-up transient with ngspice's default tolerance.** With reltol = 1e-3 in place of the
  configuration's 1e-4, the stage's transient (schematic cells, the OTA, A2 and C0 extracted)
  stops on 'timestep too small' at ss, 1.32 V, -40 C, 3.6 to 4.2 us into a 10 us ramp, as the
  decoder's outputs rise; the cell of 09dbfc4 does the same (design notes). The datasheet asks for `reltol=1e-4`, which every bench of the project uses.
- **Model.** The model's OTA slews at tens of mV/us, far below the transistors, so its large steps
  build up over microseconds; it has no switch charge injection and no nonlinearity of the signal
  chain, and 1 ns edges on its control lines can stop a transient (`doc/model_records.md`).

## Setting up and testing a fresh machine

```
bash .ci/run          # installs what is missing, builds, signs off, runs the tests
make test             # the tests alone, after make
```

`.ci/run` needs the tools of this machine on PATH: ngspice 45, Yosys with `read_slang`, Magic,
Netgen, KLayout, OpenVAF, Icarus Verilog (`iverilog`, `vvp`), OpenROAD with OpenROAD-flow-scripts
under `$FLOW_HOME`, tclsh 8.6 and `signoff`, the project's sign-off command, with the IHP SG13G2
kit under `$PDK_ROOT`. `make plots` also installs matplotlib from PyPI into a venv under `build/`.
CI signs off every configuration in `signoff/`: the drawn cells alone side by side (A2, C0, the
OTA, the chains, the replica and the bias cell, `amidcoc_*.toml` of kind analog), each with its DRC,
LVS and extraction and one row on the block, then the stage (`amidcoc.toml`). `signoff run CONFIG`
prints one verdict as its last line, and only a last line of `SIGNOFF PASS` is signed off. While
rows stand in `signoff/pending` it ends in `SIGNOFF OPEN`, as the stage does now.
The `.ci/run` of 2026-12-25 on commit 5cea97e, in a fresh clone with an empty HOME on 8 cores,
took 2002 s (33.4 minutes), the stage's rows 1483 s of it, and ended with exit 0: every cell
SIGNOFF PASS, the stage SIGNOFF OPEN with 54 of 55 rows met and `plain_op_newton`, on
`signoff/pending`, missed; each of its 55 rows printed the same text as the signoff run of e5ce8a5
above. That is past the 30 minutes aimed at and 14 minutes more than the run of 6b31536 (1139 s,
the stage's rows 874 s). The circuit does not account for it: run side by side on this machine
afterwards, the designs of c974685 and 5cea97e took 237 and 229 s for `hd3` at fast_cold, 264 and
253 s for `startup` and 180 and 186 s for `steps` at slow_cold. The last `.ci/run`, on 68e2f4e (the
same circuits; a pending item, README text and two OTA comments changed since 5cea97e), took
2396 s (39.9 minutes), the stage's rows 1774 s of it, and ended with exit 0 as above. With the chains,
the replica and the bias cell extracted too (`make signoff-extracted`, last run on 7388427,
before the settle timer's power-on level and the OTA's slow path of e5ce8a5) the stage's configuration took 1302 s and ended as CI's does, every row met but
the pending `plain_op_newton`; since then only `supply_ripple` and `supply_step` were run that way,
on 46a58e9, and `supply_ripple_up` on the design of 3ee96b9 (all their rows met; its corner 0.772
to 1.168 kHz, SETTLE under 5.4 uV).

## Pins

| Pin | Kind | Use |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | analog in | common mode VDD/2; input resistance Ra_k, 16 kOhm at 0 dB down to 0.98 kOhm at 30 dB |
| OUTP, OUTN | analog out | common mode VDD/2; rated load 1 pF to VSS and 20 kOhm to a mid-supply node, each |
| IBIAS | bias in | 10 uA into the pin |
| GAIN0..GAIN2 | static digital in | codes 0 to 5 select 0 to 30 dB; 6 and 7 select 30 dB; must be driven |
| HPSEL | static digital in | 0 low range, 1 high range; must be driven |

## Cells

| Cell | File | Contents |
|---|---|---|
| amidcoc | `cells/amidcoc.spice` | instances, and the estimated loads of the wires between them (`amidcoc_wires`) until the top level is drawn |
| amidcoc_ota | `cells/amidcoc_ota.spice` | two-stage fully differential Miller OTA with continuous-time CMFB; drawn by `scripts/layout_ota.tcl`, 93.6 x 297.1 um (27,794 um2) |
| amidcoc_dcoc_amp | `cells/amidcoc_dcoc_amp.spice` | A2, fully differential two-stage Miller amplifier with CMFB; drawn by `scripts/layout_a2.tcl`, 88.7 x 181.8 um (16,136 um2) |
| amidcoc_c0 | `cells/amidcoc_c0.spice` | the two 5 pF C0 capacitors, eight 20.33 um units a side in a common-centroid 4 x 4 core with a dummy ring; drawn by `scripts/layout_c0.tcl`, 146.9 x 146.9 um (21,574 um2) |
| amidcoc_rc_chain | `cells/amidcoc_rc_chain.spice` | the triode chains, 92 units a side, with the range and settle bypasses; drawn by `scripts/layout_chain.tcl`, P and N units interleaved, 144.7 x 39.9 um (5,769 um2) |
| amidcoc_replica | `cells/amidcoc_replica.spice` | MR1 (ten chain units), the rppd bridge with RR and the amplifier that sets VGC; drawn by `scripts/layout_replica.tcl`, 87.1 x 152.6 um (13,285 um2) |
| amidcoc_bias | `cells/amidcoc_bias.spice` | IBIAS mirror, VCM divider and the power-up settle pulse with its power-on level; drawn by `scripts/layout_bias.tcl`, common-centroid mirrors, 135.5 x 165.8 um (22,465 um2) |
| amidcoc_gain_network | `cells/amidcoc_gain_network.spice` | the 32 kOhm rppd strings, tap switches and the differential shunts across the OTA's inputs; not drawn yet (`signoff/pending`) |
| amidcoc_rd_network | `cells/amidcoc_rd_network.spice` | the Rd strings and their switches; not drawn yet (`signoff/pending`) |
| amidcoc_ctrl | `rtl/amidcoc_ctrl.sv` | gain decoder, synthesised to sg13g2 standard cells at build time |
| amidcoc_model | `model/amidcoc.va` | Verilog-A model of the stage's analog core, driven by the decoder's lines; compiled by OpenVAF at build time |

The datasheet is `doc/datasheet.md`. The model's command bench `model` (`scripts/model_bench.tcl`)
takes the model's parameters at each corner from block benches (`benches/model_*.sp`, `ota_block`,
`a2_gain`, `c0_cap`) and compares its high-pass corner with `hpf` at every gain and range. The
decoder's benches are `logic_reset` (Icarus, `benches/logic_reset.sv`) and `logic_bench` (the RTL
in ngspice's d_cosim driving the model, `benches/logic_bench.sp`), and `flow`
(`scripts/flow.tcl`) takes it through the kit's stock OpenROAD flow.

## Building

| Target | What it does |
|---|---|
| `make` | synthesises the decoder with Yosys and writes its SPICE netlist to `build/ctrl/`, draws the OTA, A2, C0, the chains, the replica and the bias cell with Magic into `build/gds/` (`make layout`), and compiles the Verilog-A model with OpenVAF into `build/model/` (`make model`) |
| `make flow` | the decoder through the kit's stock OpenROAD flow into `build/flow/` (also the command bench `flow`) |
| `make pictures` | draws the layout PNGs in `doc/` from the built GDS with KLayout (outside CI) |
| `make plots` | runs `hpf` and `noise` at the five corners and 30 offset samples at typical with `signoff sim`, then draws the datasheet's curves into `doc/` (matplotlib in a venv under `build/`; outside CI) |
| `make model-records` | the long records on the Verilog-A model, into `doc/model_records.md` (outside CI) |
| `make datasheet` | writes the datasheet's results table from the signoff runs in `build/signoff/` (outside CI) |
| `make offset-schematic` | the residual offset with every cell on its schematic, 30 samples at every corner (`sweeps/amidcoc_schematic.toml`, about 25 minutes; outside CI) |
| `make nodeset` | writes the stage benches' nodesets (`benches/stage_nodeset.inc`, `benches/flat_nodeset.inc`) from the working state at the five corners (`scripts/nodeset.tcl`, bench `nodeset_probe`; outside CI, the files are committed) |
| `make crossings` | every block's shortest bench at the crossing corners, into `doc/crossings.md` (outside CI) |
| `make ota-headroom` | the OTA's first-stage Vds less Vdsat at every corner, on the schematic (outside CI) |
| `make ota-slow-range` | the OTA's slow common-mode path: its range at GATE each way, 200 mismatch samples at the five corners and the six crossings, on the schematic (outside CI) |
| `make main` | runs the main bench at `CORNER` (default typical) with `signoff sim` |
| `make test` | the project's own tests (decoder netlist writer, loop-gain script on known loops, the model bench's corner search and error) |
| `make signoff` | `signoff run signoff/amidcoc.toml` |
| `make devices` | rewrites `doc/devices.md` from the kit's models (outside CI) |

The benches are plain ngspice decks in `benches/`, run by `signoff`, which supplies the models, the
corner and the cell netlists. `signoff sim signoff/amidcoc.toml BENCH --corner CORNER` runs one.
How each loop-gain bench breaks its loop is described in `doc/benches.md`. The design notes are in
`doc/design_notes.md`, the plan's review in `doc/design_review.rst`, and the device figures used
for sizing in `doc/devices.md`.
