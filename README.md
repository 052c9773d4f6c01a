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
 INP o--Ra_k--+--(tap switch)--+                          +--Rb_k--o OUTP --+--Rc chain--+ XP
              |                |  [ amidcoc_ota ]         |                 |            |
           R_sh,k              |  2-stage Miller, CMFB    |                 |   C0 (Miller)
              |                |                          |                 |  [ A2, CMFB ]
 INN o--Ra_k--+--(tap switch)--+                          +--Rb_k--o OUTN   |            |
              ^                                                             |            |
              +---- Rd_k (copy of Rb_k), into the tap node <---- A2 outputs +------------+
 [amidcoc_bias: IBIAS mirror, VCM, settle pulse]     [amidcoc_replica: MR1 against RR -> VGC]
```

## Results

Every figure below is from the schematic transistors (no cell is drawn yet), from the run
`signoff run signoff/amidcoc.toml` of 2026-12-23 on this project's sources, and the `.ci/run` of
the same day printed the same figures. The typical column is
the typical corner (tt, 1.2 V, 27 C); the worst column is the worst of the five corners (and of the
30 mismatch samples where the row draws them), with its corner.

| Row | Limit | Typical | Worst, corner | Bench |
|---|---|---|---|---|
| Residual output offset at 30 dB, 30 mismatch samples | at most 6 mV | 1.73 mV | 1.91 mV, fast_hot | `offset` |
| High-pass corner, low range, six gains | 0.6 to 1.5 kHz | 0.883 kHz | 0.722 kHz, slow_hot | `hpf` |
| High-pass corner, high range, six gains | 6 to 15 kHz | 9.61 kHz | 7.74 kHz, slow_hot | `hpf` |
| High-pass corner, low range, 30 mismatch samples | 0.6 to 1.5 kHz | 0.826 to 0.960 kHz | 0.676 kHz, slow_cold | `hpf_mismatch` |
| High-pass corner, high range, 30 mismatch samples | 6 to 15 kHz | 8.91 to 10.5 kHz | 7.09 kHz, slow_cold | `hpf_mismatch` |
| Gain error at 100 kHz, each gain and range | within 0.5 dB | -0.021 to +0.035 dB | +0.081 dB, slow_hot | `gain` |
| -3 dB bandwidth at 30 dB, from the pins | at least 2.5 MHz | 6.67 MHz | 4.42 MHz, slow_hot | `bandwidth` |
| OTA phase margin at 0 dB, differential | at least 55 deg | 77.8 deg | 73.9 deg, fast_hot | `ota_loop` |
| OTA phase margin at 0 dB, common mode | at least 55 deg | 64.8 deg | 61.5 deg, fast_cold | `ota_loop` |
| A2 phase margin through C0, differential | at least 45 deg | 87.2 deg | 82.8 deg, fast_hot | `dcoc_amp_loop` |
| A2 phase margin, common mode | at least 45 deg | 59.9 deg | 56.0 deg, fast_cold | `dcoc_amp_loop` |
| Offset-cancellation loop phase margin, each gain, range and the settle mode | at least 45 deg | 86.1 deg | 85.3 deg, fast_hot | `dcoc_loop` |
| Replica loop phase margin | at least 45 deg | 88.9 deg | 86.6 deg, fast_cold | `replica_loop` |
| Start-up from a 10 us supply ramp, from the start of the ramp | at most 50 us | 10.7 us | 12.4 us, slow_cold | `startup` |
| Input-referred noise at 1 MHz and 30 dB, to the source EMF | at most 20 nV/rtHz | 10.6 nV/rtHz | 13.0 nV/rtHz, fast_hot | `noise` |
| Supply current, idle, IBIAS included | at most 1.6 mA | 0.611 mA | typical only | `supply` |
| Main bench: settled output offset, power-up at 30 dB | at most 6 mV | 0.070 mV | 0.133 mV, slow_hot | `main` |
| Main bench: gain of the 100 kHz tone less 30 dB | within 0.5 dB | +0.031 dB | +0.075 dB, slow_hot | `main` |
| HD3 at 200 kHz, 0.8 Vpp out, 30 dB (stretch, gates nothing) | at least 50 dB below the carrier | 53.2 dB | 48.1 dB, fast_cold (missed) | `hd3` |

The main bench's offset is without mismatch; the offset row draws it. The HD3 row misses at
fast_cold (low range, 48.1 dB) and is printed as a stretch row. The Verilog-A model's agreement,
the decoder's bench, reset test and flow, the drawn cells and the planted faults are not built yet
and stand in `signoff/pending`, with the crossings and the datasheet.

At slow_cold with no mismatch the loop corrects up to 45 mV of source offset (0.22 mV left) and
fails at 50 mV (64 mV left), where A2's outputs stand 1.01 V apart (`make offset-ceiling`,
schematic, run once outside CI).

## Setting up and testing a fresh machine

```
bash .ci/run          # installs what is missing, builds, signs off, runs the tests
make test             # the tests alone, after make
```

`.ci/run` needs the tools of this machine on PATH: ngspice 45, Yosys with `read_slang`, Magic,
tclsh 8.6 and `signoff`, the project's sign-off command, with the IHP SG13G2 kit under `$PDK_ROOT`.
CI signs off every configuration in `signoff/`: the stage (`amidcoc.toml`), and A2, C0 and the OTA
alone (`amidcoc_dcoc_amp.toml`, `amidcoc_c0.toml`, `amidcoc_ota.toml`), each drawn cell with its
DRC, LVS and extraction and one row on the block. `signoff run CONFIG` prints one verdict as its last line, and only a last line of
`SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` it ends in `SIGNOFF OPEN`.
`.ci/run` took 20 minutes (1210 s) on 8 cores in a fresh clone with an empty HOME, nearly all of
it in `signoff run`; the build and the tests take seconds.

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
| amidcoc | `cells/amidcoc.spice` | instances only |
| amidcoc_ota | `cells/amidcoc_ota.spice` | two-stage fully differential Miller OTA with continuous-time CMFB; layout script `scripts/layout_ota.tcl` in progress (devices placed, not wired) |
| amidcoc_dcoc_amp | `cells/amidcoc_dcoc_amp.spice` | A2, fully differential two-stage Miller amplifier with CMFB; drawn by `scripts/layout_a2.tcl`, 88.7 x 181.8 um (16,136 um2) |
| amidcoc_c0 | `cells/amidcoc_c0.spice` | the two 5 pF C0 capacitors, eight 20.33 um units a side in a common-centroid 4 x 4 core with a dummy ring; drawn by `scripts/layout_c0.tcl`, 146.9 x 146.9 um (21,574 um2) |
| amidcoc_gain_network | `cells/amidcoc_gain_network.spice` | the 32 kOhm rppd strings, tap switches and differential shunts |
| amidcoc_rd_network | `cells/amidcoc_rd_network.spice` | the Rd strings and their switches |
| amidcoc_rc_chain | `cells/amidcoc_rc_chain.spice` | the triode chains with the range and settle bypasses |
| amidcoc_replica | `cells/amidcoc_replica.spice` | MR1, RR and the amplifier that sets VGC |
| amidcoc_bias | `cells/amidcoc_bias.spice` | IBIAS mirror, VCM divider and the power-up settle pulse |
| amidcoc_ctrl | `rtl/amidcoc_ctrl.sv` | gain decoder, synthesised to sg13g2 standard cells at build time |

## Building

| Target | What it does |
|---|---|
| `make` | synthesises the decoder with Yosys and writes its SPICE netlist to `build/ctrl/`, and draws A2 and C0 with Magic into `build/gds/` (`make layout`) |
| `make pictures` | draws the layout PNGs in `doc/` from the built GDS with KLayout (outside CI) |
| `make crossings` | every block's shortest bench at the crossing corners, into `doc/crossings.md` (outside CI) |
| `make ota-headroom` | the OTA's first-stage Vds less Vdsat at every corner, on the schematic (outside CI) |
| `make main` | runs the main bench at `CORNER` (default typical) with `signoff sim` |
| `make test` | the project's own tests (decoder netlist writer, loop-gain script on known loops) |
| `make signoff` | `signoff run signoff/amidcoc.toml` |
| `make devices` | rewrites `doc/devices.md` from the kit's models (outside CI) |

The benches are plain ngspice decks in `benches/`, run by `signoff`, which supplies the models, the
corner and the cell netlists. `signoff sim signoff/amidcoc.toml BENCH --corner CORNER` runs one.
How each loop-gain bench breaks its loop is described in `doc/benches.md`. The design notes are in
`doc/design_notes.md`, the plan's review in `doc/design_review.rst`, and the device figures used
for sizing in `doc/devices.md`.
