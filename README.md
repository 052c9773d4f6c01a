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

RESULTS_TABLE

## Setting up and testing a fresh machine

```
bash .ci/run          # installs what is missing, builds, signs off, runs the tests
make test             # the tests alone, after make
```

`.ci/run` needs the tools of this machine on PATH: ngspice 45, Yosys with `read_slang`, tclsh 8.6
and `signoff`, the project's sign-off command, with the IHP SG13G2 kit under `$PDK_ROOT`.
`signoff run signoff/amidcoc.toml` prints one verdict as its last line, and only a last line of
`SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` it ends in `SIGNOFF OPEN`.
CI_TIME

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
| amidcoc_ota | `cells/amidcoc_ota.spice` | two-stage fully differential Miller OTA with continuous-time CMFB |
| amidcoc_dcoc_amp | `cells/amidcoc_dcoc_amp.spice` | A2, fully differential two-stage Miller amplifier with CMFB |
| amidcoc_c0 | `cells/amidcoc_c0.spice` | the two 5 pF C0 capacitors |
| amidcoc_gain_network | `cells/amidcoc_gain_network.spice` | the 32 kOhm rppd strings, tap switches and differential shunts |
| amidcoc_rd_network | `cells/amidcoc_rd_network.spice` | the Rd strings and their switches |
| amidcoc_rc_chain | `cells/amidcoc_rc_chain.spice` | the triode chains with the range and settle bypasses |
| amidcoc_replica | `cells/amidcoc_replica.spice` | MR1, RR and the amplifier that sets VGC |
| amidcoc_bias | `cells/amidcoc_bias.spice` | IBIAS mirror, VCM divider and the power-up settle pulse |
| amidcoc_ctrl | `rtl/amidcoc_ctrl.sv` | gain decoder, synthesised to sg13g2 standard cells at build time |

## Building

| Target | What it does |
|---|---|
| `make` | synthesises the decoder with Yosys and writes its SPICE netlist to `build/ctrl/` |
| `make main` | runs the main bench at `CORNER` (default typical) with `signoff sim` |
| `make test` | the project's own tests (decoder netlist writer) |
| `make signoff` | `signoff run signoff/amidcoc.toml` |
| `make devices` | rewrites `doc/devices.md` from the kit's models (outside CI) |

The benches are plain ngspice decks in `benches/`, run by `signoff`, which supplies the models, the
corner and the cell netlists. `signoff sim signoff/amidcoc.toml BENCH --corner CORNER` runs one.
How each loop-gain bench breaks its loop is described in `doc/benches.md`. The design notes are in
`doc/design_notes.md`, the plan's review in `doc/design_review.rst`, and the device figures used
for sizing in `doc/devices.md`.
