# Design notes

Each design failure met while building the stage, with its cause and its fix. Every figure is
from a schematic simulation. Where a note names a bench of `benches/`, the figure is that bench's
in the `signoff run` of 2026-12-23; otherwise it comes from a design-time deck of the block alone,
which is not kept in the project.

## Gain and injection networks

- The plan sized the mid-supply switches at slow_cold, but a W/L = 10, L = 1 um nMOS at VDD/2
  measures 1165 Ohm at slow_cold and 1584 Ohm at slow_hot (876 Ohm typical), because the mobility
  falls faster with heat than the threshold does. Every signal-path switch is therefore sized at
  slow_hot. The tap switch reads 215 Ohm at typical, 272 Ohm at slow_cold and 380 Ohm at slow_hot
  (`ota_loop`, `ron_tap_ohm`), under its 500 Ohm.
- A shunt between the OTA's inputs, as drawn in the plan, puts the tap switch in series with the
  shunt, so the feedback factor would move with the switch's resistance (Ron up to 400 Ohm against
  R_sh/2 = 800 Ohm at 0 dB). The shunts were moved to the string side of the tap switches, where
  they sit between the two tap nodes with their switch at VCM.
- An Rd switch adds its resistance to Rd_k and lowers the corner. All six Rd switches have one size,
  so the first Rd segment is short by one switch's typical resistance (175 Ohm) and the error left
  is the switch's spread alone. `hpf` prints `ron_rd_ohm` (174 Ohm at typical).

## Benches

- `.meas` results of the netlist were not visible as vectors in the control section in batch mode
  (`RHS invalid`), so `main` and `supply` failed to print. Every measurement now runs in the
  control section after the analysis.
- `par()` in a netlist `.meas` needs its node saved, which `.save` had dropped. The differential
  output is a bench-only B source node instead.
- `startup` compared with `{vdd}` inside its control section, where no parameter is known, so
  ngspice warned and skipped the check; it reads the supply source's `dc` value instead. Its
  band-edge measures fail by design when a node never leaves its band, which the bench's
  `may_fail` lists.
- The first `hd3` run gave 1.6 Vpp at the output because the tone was set at 19.1 mV a leg, which is
  19.1 mV differential twice over. It is now 9.55 mV a leg.

## OTA

- A0 was 60 to 65 dB in the first cut, which had no cascodes and set the first stage's common mode
  with resistors. The lv nMOS has an Early voltage of only 1 to 2 V at any length, so the pair's
  output resistance was about 9 kOhm. The first stage became telescopic, with cascode boosters.
- The pMOS loads were in triode because the cascode bias sat at 0.49 V. Its bias diode was resized.
- With both outputs low the input pair starved and the fixed load reference kept the loads on, so
  the outputs stayed low. The load reference is now a 17th finger of each pair device with its
  cascode, so a starved pair starves its own loads, and 1.5 uA bleeds pull the first stage down.
  Held at VSS for 5 us (taps at 0.19 to 0.24 V), the outputs recover within 10 mV in 0.19 to
  0.37 us at every corner.
- Current copies ran 22% high or 12% low because fingers of 9.5, 5 and 3 um differ in threshold.
  Every copy now uses equal finger widths.
- The CM loop read +2 dB at -180 degrees because a 1:10 sense divider returned to VCM loaded the
  bias cell's 60 kOhm VCM node, so VCM moved with the loop. The CMFB senses the outputs only and
  sets its gain with split-tail degeneration (160 kOhm).
- A0 was capped at 54 dB at fast_hot by starvation clamps that leaked 2 uA there. They were removed.
- The boosters' drain voltage spread from 0.09 to 0.26 V, and at fast_hot the pair sat in triode
  with 12.9 nV/rtHz. Boosters narrowed to 10 um give 9.1 nV/rtHz with A0 of 76 dB or more.
- The output common mode sat 15 mV high because the bleed current was missing from the load
  reference. A scaled bleed was added there.
- The GBW came out below gm/Cc (the Miller loop reaches about 80% of it), so Cc was cut from 2.2
  to 1.9 pF, which gives 108 MHz at slow_hot.
- The OTA's own noise is 6.4 nV/rtHz at typical and 9.1 at fast_hot against its 5.5 nV/rtHz budget,
  from flicker noise in the small pMOS loads. Larger loads cut the CM margin to 38 degrees
  (L = 1 um) or 54 degrees (L = 0.7 um), so they were kept. The stage's noise row holds with
  margin.
- The switch resistances read 377 Ohm instead of 215 Ohm in the first `ota_loop` because gate
  leakage lifted the test network floated on 1 GOhm. It is floated on 10 MOhm.
- The first Tian combination in `ota_loop` had the current ratio's sign wrong (4.6 dB off on a loop
  with a known answer); it was fixed against that loop.
- `meas` does not work on noise results, so `noise` takes a one-point sweep at 1 MHz.
- Under mismatch the OTA's output common mode wandered 62 to 83 mV from VCM (30 samples a corner),
  which moved the chain's resistance and spread the low-range corner from 0.12 to 3.2 kHz in
  `hpf_mismatch` (104 of 300 values outside 0.6 to 1.5 kHz). The degenerated CMFB pair (about
  12 uS into GATE, a node held down by the load-reference diode) gave only about 0.1 mS of load
  current per volt of output common mode, so a few uA of first-stage current mismatch needed tens
  of mV to correct. A second, slow CMFB path in parallel (a weak-inversion pair with a 2.5 pF
  output, feeding GATE through a degenerated pMOS source) raises the DC correction about 30 times
  and crosses the fast path near 0.35 MHz, a fifteenth of the CM crossover. The error is now at
  most 4.5 mV in every sample at every corner.
- A first slow path with an L = 2 um pair gained only about 23 and barely helped, since a 0.1 V
  difference between its drain voltages became an input offset. Its pair went to L = 4 um, its
  tail was halved and the drain voltages were matched within 25 mV.
- `ota_loop` printed pm_cm = 425 degrees once the slow path turned the phase near 1 kHz, where the
  phase unwrapping starts. The margin is folded into -180 to 180 degrees.
- Mismatch operating points at slow_cold took about 1.5 minutes a sample in gmin stepping. A
  `.nodeset` guess of the working state in `offset` and `hpf_mismatch` shortens them.

## Triode chain, replica and bias

- Chain devices of 0.3u/4u needed VGC above VDD - 0.12 V at slow_cold, because their threshold
  leaves too little headroom. They are 0.6u/4u, which leaves 0.137 V (`replica_loop`, slow_cold).
- The bias cell's outputs ran 11 to 13.3 uA for 10 uA. The lv nMOS output conductance is high
  (about 10% per 0.3 V even at L = 8 um), so an uncascoded copy at another Vds errs. The input is a
  stacked diode pair that drives a cascoded copy, which gives 10.0 to 10.4 uA.
- The first settle timer, a long pMOS charging a capacitor from 0 V, ended its pulse only 3.5 to
  9.4 us after the ramp, because the start depended on when the mirror came alive during the ramp.
  The capacitor now follows VDD up and is discharged from VDD, so the delay counts from the end of
  the ramp.
- A timer sink of one narrow, long device never tripped at slow_cold and spread 17 to 50 us
  elsewhere, because unequal widths and lengths mirror badly in weak inversion. The sink is five
  identical unit devices in series, and the diode is stacked the same way so that both see the same
  body effect: 21.3 to 23.1 us after the ramp at the five corners.
- A snap-action pull-down on the timer stopped ngspice with "timestep too small" at the trip in
  whole-circuit runs (seen in `main`). The positive feedback was removed.
- The replica amplifier's input error was 0.45 to 0.66 mV, about 2% of Rc, because its uncascoded
  output sink ran 15% high and its first stage gains only about 33. A stacked diode and a cascoded
  sink bring it to 0.22 mV or less.
- Rc read 1.4 to 3.1% high because MR1's resistance at +-20 mV is below its small-signal value.
  The rppd unit of the reference is 1.4% short.
- A test current of a few nA misreads Rc (1 nA gave 40.5 MOhm against 34.4 small-signal, 3 nA gave
  500 MOhm), since the chain changes about 1.7% per mV of channel potential. `replica_loop` takes
  +-0.1 nA in the low range and +-1 nA in the high range; the two signs also cancel the chain's
  gate leakage.
- The reference operating point of `startup` failed at ss, -40 C with bcs passives and fell back
  silently to a zero-supply state. The bench sets a nodeset for the intended state and checks that
  the operating point converged. A run that stops early now counts as locked, not as settled.
- The OTA's output common mode sat 0.6 to 12 mV below VCM without mismatch, and the chain, which
  sits at that level, moves 1.4 to 2% per mV, so Rc was about 7% low at typical and 21% low at
  slow_cold against MR1 at VCM. See the OTA's slow CMFB path below for the fix.

## DCOC amplifier A2 and C0

- The first cut reached only 44.7 dB of gain. The lv nMOS gives only 20 to 30 times intrinsic gain
  at L = 2 um (45 at L = 8 um), and the 16 kOhm of Rd holds the second stage to about 15 dB. The
  pair is cascoded with a cascode gate that follows the tail (0.10 to 0.16 V across the pair), and
  the pMOS loads are cascoded.
- At fast_hot the first-stage loads sat on the triode edge (39 dB), because the first stage's
  output sits one output-device Vsg (0.32 V) below VDD. The output device went to W/L = 64 (Vsg
  0.36 to 0.52 V), the loads to W/L = 16 with weak-inversion cascodes, and the cascode bias diode
  was sized for 0.16 to 0.23 V on the loads.
- The CMFB left the output common mode 30 to 50 mV off, because its diode had no cascode and ran
  at another Vsd than the loads, and its tail copy with 6 um fingers mirrored 20% low. Cascoded
  CMFB diodes that copy the load and cascode, and a tail of the same 10 um finger unit, bring the
  error to 1 to 4 mV.
- The -0.3 V swing into 16 kOhm was out of reach at slow_cold and fast_cold, since the 22 to 25 uA
  class-A sink was too close to the 19 to 21 uA that Rd draws (rppd is about 14 kOhm at bcs and
  cold). The sinks carry 26 to 29 uA.
- A0 was 59.8 dB at slow_hot with only 0.135 V on the pair's cascode. A wider output device and
  loads lift the first stage's output, and A0 is 66.6 dB there.
- With the input pair off the outputs sat 85 to 145 mV below VCM, because the CMFB pair had to
  steer 75% of its tail to make up the missing pair current. Tail-takeover devices gated from the
  bias diode replaced the bleeds; the error is now -20 to -43 mV, and with X at VCM - 0.1 V at
  slow_cold they carry only 2.5% of the tail.
- Injecting at the CMFB's VCM pin and taking T = G/(1 - G) read the CM margin about 10 degrees high
  (72 against 58 to 62 degrees). A 1 kOhm gate resistor between SENSE and SENSEG gives a true break
  point for the probe.
- A weak-inversion CMFB pair cut the CM margin to 47 to 51 degrees. The pair went back to W/L = 2
  and Cc rose from 2 to 2.5 pF (56 to 63 degrees).

## Review of the first landing (issue 6)

- `replica_loop` combined its injections with the current ratio's sign inverted and read the
  replica margin 8 to 13 degrees high. Cause: each loop bench carried its own copy of the Tian
  combination. Fix: one combination, `benches/loop_gain.ngs`, sourced by every loop bench and
  tested on known loops by `make test`; the replica loop now runs in the whole stage.
- With the CMFB broken the stage's common-mode return ratio was -180 deg at DC. Cause: the input
  common mode follows the output common mode through the strings, and the OTA's first stage returns
  it with a gain of +23 (open CMFB), from the tail's 120 uS output conductance at 0.3 V and a
  mismatch of the increments: the 1 um bleeds at the pair's drains grew with the input common mode
  while the 12 um reference bleed did not. Fix: each side's bleed is eight fingers of the reference
  bleed (gain +17). The remaining 0.1% split error of the tail's increments between pair and load
  reference has no size that removes it; it is shown harmless by `steps` (design review table).
- The OTA's nMOS cascodes sat 45 to 54 mV into triode at slow_cold, with the pair 180 mV over its
  Vdsat, while at fast_hot the pair was 39 mV into triode with the cascodes 300 mV over. Cause: the
  boosters hold the pair's Vds at one weak-inversion Vgs, which falls by about 150 mV from -40 to
  85 C. Attempts, by `make ota-headroom` on the schematic, margins at slow_cold / fast_hot:
  1. Pair fingers 10 to 7 um (Vgs up 25 mV, tail margin 61 to 40 mV): cascodes -20 mV, pair -50
     mV at fast_hot, GBW at 1 MHz 101 MHz at slow_hot. Kept.
  2. Cascodes 120 to 192 um: 6 mV more. Not kept.
  3. Output devices 50 to 100 um, which lifts the first stage's output: main cascodes +26 mV, but
     the reference cascode stays at -27 mV (its drain is the load gate, not the first stage's
     output, so the reference branch stops copying the main one), the pMOS cascodes fall 40 mV into
     triode at fast_hot and the gain there drops to 72 dB. Not kept.
  4. Booster current halved: cascodes -2 mV, but the pair 82 mV into triode at fast_hot and the GBW
     there 46 MHz. Not kept.
  A level with the opposite temperature slope (a PTAT difference of two Vgs) would set the pair's
  Vds properly; it is left for a later pass. The boosted cascodes keep the gain at 87 dB at
  slow_cold.
- The settle pulse collapsed on supply ramps slower than 25 mV/us (108 us at typical after a 1 ms
  ramp, unsettled at slow_cold), because RAMP followed VDD only through XCS against the 52 nA sink.
  A first slope detector (2 pF through a pMOS diode, its current copied 48 times into RAMP) worked
  in a bench of the bias cell alone, but its diode carries no current at DC, and in the stage the
  operating point landed with the copy on (SETTLE high, corner 52 to 61 kHz in `hpf`) or did not
  converge. The detector now in the cell: XCD (4 pF) from VDD into node X, held by a regulated
  common gate (XM1, XMA) that carries a standing 1.65 to 1.85 nA; the slope current of a 1 ms ramp
  (3.9 to 4.8 nA) is compared with a matched reference diode at 1.6 times the standing current, and
  while VDD rises XMPU holds RAMP at VDD. Every node carries a current at DC. On the way:
  - a diode or a plain common gate at a few nA has a time constant of tens of us, so the pulse
    ended 40 to 80 us late; the regulated common gate recovers in 1 to 6 us. A version with full
    gain down to near VSS (a follower before XMA) oscillated on 100 us ramps; with XMA's source on
    a diode its gain falls at large slope currents and the loop stays stable;
  - an lv nMOS at nA sits near Vgs = 0 at ff and 85 C and its copies run up to 1.5 times high with
    drain voltage, even at L = 16 um; only pMOS devices copy the nA currents, and two equal nMOS
    diodes are compared by a pMOS pair;
  - with the detector collapsed under the operating point's gmin steps, the comparator set SETTLE
    and the stage's op failed; XMC4 is 20% wide (equal inputs read no slope), and XMPG passes XMPU
    only while X is regulated.
  In a bench of the bias cell alone (ramps of 10, 100 and 300 us and 1 ms at the five corners) the
  pulse ended 21.8 to 27.0 us after the ramp. Two faults of this cut are mended below (settle
  pulse after power-up): below the detector's working supply SETTLE dropped out on slow ramps, and
  any rise of the supply after power-up fired the pulse again. The comparator's mismatch was not
  simulated (sized for 1 to 3 mV against 12 to 20 mV of margin).
- With the OTA and A2 extracted, the stage's operating point failed at fast_cold for some codes
  (two of twelve `hpf` cases with the OTA extracted, more with A2), and ngspice's transient-op
  fallback returned with the settle pulse on (corner 61 kHz). The schematic cells converge by gmin
  stepping. Attempts on A2's case (hpf, GAIN 0, low range, fast_cold): more iterations and gmin or
  source steps (itl1 = 1000, gminsteps, srcsteps), KLU, a smaller gmin, nodesets of every labelled
  net of A2 from the schematic's solution, removing the extracted capacitances and the resistor
  bodies' floating nodes, and a 300 us transient op: all failed. A 1 TOhm or 10 TOhm shunt from every
  node to ground (ngspice `rshunt`) lets source stepping converge for both cells there; 10 TOhm
  still left an op of `gain` at a crossing to the fallback, and 1 TOhm two mismatch samples at
  slow_cold (CI run of b33b586); 300 GOhm is kept, which moves the worst offset at typical by 6%
  (the benches' notes give the runs).
- The gain step missed at the ff, 1.32 V, -40 C crossing with wcs passives (-2.04 dB at GAIN 1,
  high range): the op had fallen back to a transient op and returned with SETTLE high. A nodeset of
  the working state in every stage bench brings it to +0.040 dB.
- The first fault aimed at the offset row, C0 returned to the wrong A2 outputs, stopped ngspice's
  transient ("timestep too small") instead of failing the row, and a crash is no catch. The planted
  circuit fault crosses the Rd strings instead, which the main offset row reads as 1.1 V.

## Review of the second landing (issue 12)

- **A plain testbench reached the wrong operating point.** Without the nodeset include and without
  shunts, GAIN 5 and HPSEL 1 at fast_cold, Newton, gmin stepping and source stepping all failed
  and ngspice's transient-op fallback returned with SETTLE high (corner 61.3 kHz). Every stage op
  in CI also went through failed Newton and gmin stepping before source stepping found it. Three
  recorded attempts at an op that converges by Newton alone from ngspice's default start, each run
  with `ngspice -b` on the decks that `signoff sim` wrote at fast_cold (schematic cells of fb3acad,
  OTA, A2 and C0 extracted), counting `rusage totiter`:
  1. The bias cell alone (IBIAS 10 uA, outputs held at 0.6 V): Newton fails; with ngspice's
     `ngdebug` every node is NaN from its first iterations, which goes away without the slope
     detector's comparator, but Newton still fails without it. The settle timer and mirrors alone
     (the detector taken out) converge in 23 iterations. The detector's five-device stacks as one
     10 um device, the comparator or XMPG taken out, XM1's body on VDD: each still fails.
  2. Each block alone with ideal bias: the OTA (2027 iterations), A2 (1069), the replica (854) and
     the decoder's standard cells with static inputs (196) all need gmin stepping at fast_cold, and
     `itl1` of 2000 does not help any of them; the decoder converges by Newton at typical (85
     iterations), near ngspice's limit of 100. Newton from every node at 0 V is not reached at
     fast_cold even by the kit's own standard cells, which the stage cannot change; Newton alone is
     out of reach for this stage by a change of its analog cells, and the row `plain_op_newton`
     stays open with its iteration counts (why ngspice's Newton fails on these devices was not
     found).
  3. The whole stage: dynamic gmin stepping stalls at 1.5e-8 S (a turning point of its path) with
     or without the slope detector, and source stepping stops on a singular matrix ('pivot not
     found') at a low supply, where VGC is low, the triode chains are off and X has no DC path
     but leakage. With VGC held by an ideal source, source stepping converges without shunts
     (13818 iterations); with the 300 GOhm shunts it converges in 746 iterations (15 s) with or
     without the nodeset, and gmin stepping before it only costs time.
  Kept: the shunts, now a user instruction in the datasheet, and the nodeset of the working state
  in the stage benches. Tried and taken back: going straight to source stepping (`gminsteps=0`,
  at typical 710 iterations and 32 s against 4765 and 80 s for the same solution), dropping the
  nodeset (no change on the nominal decks) and ngspice's KLU solver (15 s against 25 s). Under
  mismatch at fast_cold they are fragile: with every analog cell extracted, `hpf_mismatch` fell
  back in 15 of 18 samples with KLU, `gminsteps=0` and no nodeset; on fast_cold sample 3 the
  nodeset with or without KLU failed where KLU without it succeeded, and on sample 4 gmin stepping
  after a reset, or 100 GOhm shunts, succeeded where the configuration's route failed. The route
  of the landings before (nodeset, gmin then source stepping, the default solver) met every
  failing sample that it was tried on. New: `plain_op` (no nodeset, the configuration's options)
  at every corner, GAIN 0 and 5, both ranges, whose rows fail on SETTLE high or a fallback, and
  `settle_v` with a row in every bench that starts from the stage's op.
- **The fallback's state.** ngspice's last resort after failed stepping is a transient op of 10 us
  with the supply already up, shorter than the settle pulse, so it returned the power-up state. The
  AC benches and the transients that start from an op give it 60 us (`optran 1 1 1 100n 60u 0`),
  past the pulse: on the one fast_cold sample of 30 that fell back with the segment strings it
  returned SETTLE at 62 nV and corners of 1.186 and 12.00 kHz, among those of the converged
  samples, in 113 s. `offset` keeps its own 1 ms run-on, since its figure is a DC value.
- **Unit strings in the gain and Rd networks.** A first cut drew both networks from one unit rppd
  (w = 2 um, l = 0.9 um, 151 Ohm; 211 units a string, taps on half units within 0.05 dB of every
  gain; Rd from the same unit), with DRC, LVS and its own rows met. With those strings in the
  stage (schematic or extracted) the operating point at fast_cold fell back in 2 of 15
  `hpf_mismatch` samples with the nodeset and gmin stepping, against 1 of 30 with the segment
  strings, and each Newton iteration took 35 ms against 20 ms (1066 r3_cmc devices against 37).
  Both networks stay on their segment schematics, with the shunts moved to the OTA's side, and
  undrawn (`signoff/pending`). The first cut also found: with unit strings in the
  gain network and the Rd network still in segments, the corner fell 3.4% at slow_hot, because a
  short unit has 23% of its resistance in its heads, whose temperature coefficient differs from
  the body's; Rd and Rb must come from the same unit.
  A longer unit does not reach the taps. With taps only between N equal units, tap k sits at
  N/(1 + 10^(6k/20)) units, rounded; the worst gain error of the six taps is 0.044 dB at N = 422
  (the first cut's 211 units on half-unit taps), and no other even N up to 430 keeps it under
  0.06 dB; under 0.12 dB the fewest is N = 322, with 0.117 dB at 30 dB (a count over N, computed
  for this note). A tap error of 0.1 dB would take a fifth of the gain row's margin, so the string
  cannot drop much below 400 equal steps, and its device count stays the cost of the first cut.
- **Shunts on the OTA's side.** Each shunt now sits across AIP and AIN, behind the tap switches,
  each half larger by 1 + 219 Ohm/R_th so that the feedback factor stays 0.0456 at typical; the
  tap switch's 388 Ohm at slow_hot lowers it by 1.5 to 2.2%. The OTA bench's DC test current for
  the shunt now crosses the shunt switch alone (from tap to tap it crossed both tap switches too
  and read the tap switch double).
- **The low range off centre.** With 100 units the low range ran 0.641 to 1.144 kHz under mismatch
  (CI run of 1c37b7b). The chain has 92 units a side, the 8 taken from the part that the range
  bypass shorts: 30 samples then gave 0.715 to 0.888 kHz at slow_hot and 1.083 to 1.268 kHz at
  fast_cold (schematic chain, `signoff sim ... hpf_mismatch --samples 30`). The high range's
  fast_cold tail reached 12.76 kHz, past the 12.75 kHz that 15% below the ceiling gives; its
  spread cannot be centred into that window (`signoff/pending`).
- **Mismatch draws follow the netlist's order.** After the chain lost 8 units, sample 1's high
  range at fast_cold moved from 12.40 to 11.67 kHz though the high range was untouched: the kit
  draws mismatch in netlist order from one seed, so a change of device count redraws every device
  after it. Runs are compared by their spread, never sample by sample.
- **The shunts hid a third of the leakage into X.** `leakage` now sets `rshunt=1e30` (a later
  `.options` wins, checked on a 1 nA source into 1 TOhm: 1000 V) and keeps the nodeset, since its
  ops run without shunts; it checks SETTLE. The offset budget below uses its figure.

## Operating point and CI time (third landing, issue 12)

- **The model bench failed at every corner.** CI run of 83a9c6a: `model_hp_corner` had no value at
  any corner, because the model bench copies `hpf.sp` into its own folder, where the relative
  `.include cells/amidcoc.spice` of the top cell finds nothing. Every bench now includes the top
  cell by `$ROOT`.
- **Every stage op stepped.** In the same run each stage op took about 2000 Newton iterations of
  dynamic gmin stepping (`rusage totiter`, `hpf_mismatch` at typical, sample 1: 2102 for the first
  op), and 2 of 150 samples of `offset` and `hpf_mismatch` and one `noise` run fell back to the
  transient op. Cause: from a nodeset of nine nets Newton starts the amplifiers' and the bias
  cell's inner nets at 0 V. Decks that `signoff sim` wrote at fast_cold, each op counted: the
  full solution of one sample as a nodeset, 4 iterations; only the nets of the OTA, A2 and the bias
  cell with the stage's nets, 43; without the decoder's lines, about 2800; the solution of one
  sample on another sample of the same corner, 37 to 49; the solution of one corner on another
  corner, 1600 to 3300 (no better than the nine nets); in the high range the chains' unit nodes are
  needed too (3295 without, 46 with), and with nominal devices at fast_cold the IBIAS pin's net,
  which a 10 uA source drives into the bias cell's diode (2715 without, 34 with). Fix: `make nodeset` (`scripts/nodeset.tcl`) runs
  `nodeset_probe` at the five corners in both ranges and writes the stage benches' nodesets with
  a value a corner, picked by supply and temperature (`alterparam ns_temp = $temp` before the first
  analysis), a value a range where a net moves by more than 1 mV, and the decoder's lines from the
  bench's code and range. `hpf_mismatch` at fast_cold, 8 samples: 7 without any stepping, one
  (sample 3) still stepped; `gain`, `hpf`, `dcoc_amp_loop`, `noise` and `bandwidth` at the four
  outer corners (80 ops): none stepped. A guess that misses (another corner, a fault, another layout) only
  leaves ngspice to step as before; the plain testbench (`plain_op`) has no nodeset.
- **The start-up transient did not start from 0 V.** With `uic` ngspice starts a transient from
  the nodeset's values, so `startup` began with the loops' nets at mid-supply (the nine-net
  nodeset) though its note said every node at 0 V; with the generated nodeset the ramp stopped on
  'timestep too small' at 5 us (fast_cold). The nodeset now scales with `ns_on`, which `startup`
  sets to 0 for its transients; `main` and `supply`, which power up from 0 V without `uic`, include
  no nodeset. Start-up at typical then read 10.778 us, against 10.776 us before.
- **Straight source stepping, once more.** `gminsteps=0` with the nine-net nodeset, `hpf_mismatch`
  and `offset` at fast_cold, 30 samples (`signoff sim`, 2026-12-24): 7 samples fell back against 1
  with gmin stepping, and one `offset` run-on stopped on 'timestep too small'. Not taken.

## Settle pulse after power-up

- **Ripple and steps of the supply fired the pulse again.** A 10 mV supply step in 1 us, 290 us
  after power-up, set SETTLE high at every corner (1.09 to 1.33 V, `supply_step`), and a 2 mVpp
  100 kHz ripple did at fast_cold (1.32 V, corner 110.5 kHz, `supply_ripple`); schematic cells
  with the OTA, A2 and C0 extracted, `signoff sim` on commit 21b0b4a. With the bias cell, the chains
  and the replica extracted too the ripple fired it at fast_hot as well, and at typical the
  transient stopped on 'timestep too small'. The step's second pulse left an offset at its release
  that read as a corner of 0.437 kHz at slow_hot. Cause: XCD turns every rise of VDD into a slope
  current, the comparator's threshold of 1.6 IP (near 1 nA) cannot tell a power-up ramp from ripple
  or a load step, and nothing disarmed the detector once the pulse had ended. Fix: once the pulse
  has ended, XMOC (gate on TRIP) holds the comparator's output O at VSS, so the detector can no
  longer pull SLOW low and RAMP stays discharged whatever the supply does. A first cut put a switch on SETTLE in
  series with XMI instead: the node between them floated once the pulse had ended, and at the
  crossing ss, 1.32 V, -40 C the stage's transients stopped on 'timestep too small' (at the end
  of the pulse after a 1 ms ramp in `startup`, and during the ramp in `supply_ripple` and
  `supply_step`; `signoff sim crossings/amidcoc.toml`). With XMOC they run, and `plain_op`,
  `startup`, `supply_ripple` and `supply_step` meet every row at the five corners and the six
  crossings (same tool, schematic bias cell). The benches' tone is 1 mV: with 10 mV at the
  source (0.38 V peak out at 2 kHz) the chains' rectification (design review) left X's common mode
  33 mV low at slow_cold and the corner read 29% above its AC value without any disturbance.
- **Disarming at the pulse's end alone lost the pulse on slow ramps.** Below its working supply (0.43 V at
  fast_hot to 0.78 V at slow_cold on a 1 ms ramp) the detector cannot hold RAMP, and the sink,
  which works from 0.3 to 0.45 V of supply, discharged it: SETTLE dropped out and, disarmed, never
  came back. Fix: a power-on level AL. Until it rises XMSG keeps the sink off and XMPK holds RAMP
  at VDD. It is set by a copy of XMPG (the detector regulates X) and held through XMPF1 and XMPF2
  while VDD/2 exceeds XMPF1's Vsg at XMAL's 60 nA, so it falls, and the pulse fires again, only
  when the supply dips below that level. Attempts:
  1. AL from the detector alone (XMPG2 against XMAL): a falling 10 mV step pulled X down through
     XCD, XMA let go of A, AL fell and the pulse fired (typical, slow_hot, slow_cold). X recovers
     from a fall only through IP, under 2 nA into XCD's 4 pF.
  2. A level alone (a pMOS on VCM against XMAL): its trip spread 0.51 to 0.92 V over the corners
     against the detector's 0.43 to 0.78 V, and during a 1 ms ramp, with IBIAS still rising, it
     rose at 0.42 V at fast_hot, before the detector worked; the pulse was lost there.
  3. The set by the detector and the hold by the level together, as in the cell.
- **XMSG's gate leaked into RAMP.** Drawn 1 x 8 um on top of the sink stack, its gate at VDD put
  about 4 nA/um2 into the channel at ff and 85 C, which held RAMP at 37 mV at DC (0.57 mV before).
  At 0.5 x 0.5 um on top it held RAMP at 2.2 mV, but then three of the twenty operating points of
  the plain testbench fell back to ngspice's transient op and returned SETTLE high (CI run of
  6eba58a: slow_cold at GAIN 5 in both ranges, fast_hot at GAIN 0 in the low range), where all
  twenty had converged by stepping before. The same three converged with the cell of 455bd47, with
  XMPK or XMPF2 left out, and with XMSG at the foot of the stack, which is kept: 1 x 2 um in place
  of T5's left dummy, where its gate current flows to VSS (RAMP at 1.0 mV at fast_hot). The route
  that ngspice's stepping takes turns on such small changes; `plain_op` judges it at every corner.
- Results, bias cell alone on its extracted netlist (`bias_block`, CI run of 310abac): the pulse
  ends 22.9 (fast_hot) to 27.7 us (slow_cold) after ramps of 10 us, 100 us, 300 us and 1 ms with
  no drop-out; SETTLE stays under 5.5 uV after the ripple and the step; the highest dip level, in
  steps of 0.05 V, that fires it again is 0.4 V at fast_hot, 0.8 V at slow_cold and 0.6 V at the
  other corners. In the stage on the bias cell's schematic (same run) SETTLE stays under 5.5 uV
  after both disturbances and the corner reads 0.776 to 1.175 kHz; with the bias cell, the chains
  and the replica extracted too (`signoff sim` of `supply_ripple` and `supply_step` at the five
  corners, on 46a58e9, before XMOC) under 6.3 uV and 0.773 to 1.168 kHz. The mismatch draws of
  every stage row follow the order of the devices, so the bias cell's new devices drew new samples:
  in the CI run of 310abac `hpf_mismatch` spans 0.692 to 1.268 kHz and 6.69 to 12.65 kHz (0.725
  to 1.226 and 7.03 to 12.40 in the CI run of 7388427) and `offset` peaks at 1.71 mV (1.81). The
  rows without mismatch read as before to four digits, but for the power-up transient's settled
  offset (`main`): 0.067 mV at typical and 0.126 mV at slow_hot, against 0.069 and 0.124 mV.
- **Ripple from power-up held the pulse on.** A 2 mVpp 100 kHz ripple on the supply from the start
  of a 10 us ramp left SETTLE at VDD to the end of the run: the stage's low-range corner read
  110.5 kHz at fast_cold (`supply_ripple_up`, `signoff sim` with the cells of 09dbfc4, schematic bias
  cell), and the extracted bias cell alone held it at typical and fast_cold (`bias_block`, CI run
  of 310abac). Cause: the comparator read XM1's current as it came. The rising half of the ripple
  peaks at 0.63 mV/us, above the detector's threshold of about 0.3 mV/us, so SLOW went low once a
  period and XMPU pulled RAMP back to VDD every 10 us, long before the sink's 21 us could bring it
  to the trip point; TRIP never rose, so XMOC never disarmed the detector. Fix: XCF, about 0.6 pF
  on D, makes XMED a low-pass of 10 to 15 us, so the comparator reads the mean of XM1's current.
  X's charge balance holds that mean at IP under any zero-mean disturbance of the supply, whatever
  its slope, while a ramp lifts it for as long as it lasts. The pulse now lasts about 5 us longer
  (the detector's release). Attempts, bias cell alone on its schematic (`signoff sim`, 2026-12-25):
  1. 1.7 pF to VSS: every ripple case ended, but the pulse ran 28.8 to 56.1 us after the ramp.
  2. 0.59 pF and 0.89 pF to VSS: both ended every case of 2 mVpp (30 kHz to 1 MHz, sine and
     square); at 6 mVpp and 100 kHz both held the pulse at slow_cold, where the ripple's swing on A
     (0.49 to 0.64 V) turns XMPG2 off for part of each period and XMAL pulls AL down, so XMPK
     pulls RAMP up. The larger cap buys nothing there, so the smaller one is kept.
  3. 0.6 pF to VDD, the plate that the capacitor column carries, drawn and extracted: the bias
     cell met every row, but in the stage at the crossing ss, 1.32 V, -40 C the transient of
     `supply_ripple_up` stopped on 'timestep too small' at 6.4 us, as the detector woke on the
     ramp with XCF putting 80 nA into D (`signoff sim crossings/amidcoc.toml`). To VSS, as kept.
- **The power-on level moved with the supply's ramp.** With XCF to VSS, `supply_ripple` and
  `supply_step` stopped at the same crossing and time, 6.42 us into the ramp, where AL rises as the
  detector wakes. The cell of 09dbfc4 stops there too once 0.1 pF is put on the IBIAS pin, so XCF
  only moved ngspice's steps onto the fault. Cause: AL is a level held by tens of nA, and before
  XMAL works XMPK's gate capacitance couples VDD into it: 0.35 V at 3.5 us on the old cell, a
  sink half enabled, then a fast swing as the detector wakes. Fix: XCAL, 0.2 pF from AL to VSS,
  holds it at 0.04 V. The ramp's first 8 us then ran with 0 V, 0.1 pF or 1 pF on IBIAS, at a
  maximum step of 0.25, 0.2 or 0.1 us and with the ripple from t = 0, and every ramp bench met its
  rows at the five corners and the six crossings. With AL on XCAL's top plate, the first terminal
  of cap_cmim, which carries its series resistor, the plain testbench's operating point fell back
  at fast_cold, GAIN 5, low range: the extra node changes the route of ngspice's stepping. With
  the plates swapped, as kept, all four cases converged at the five corners and the six crossings;
  an nMOS gate capacitor did too, and XMPG2 at 1/4 in place of XCAL fell back at ss, 1.32 V, -40 C.
- Results, bias cell extracted (`signoff sim` on the design of 3ee96b9): every 2 mVpp ripple from
  t = 0 (sine at 30 kHz to 1 MHz, square at 100 kHz) lets the pulse end 28.0 to 33.8 us after a
  10 us ramp, and so does 4 mVpp square and 6 mVpp sine at 50 to 300 kHz (up to 41.2 us at 50 kHz);
  8 mVpp sine at 100 kHz holds it at slow_hot and slow_cold, and at 50 kHz at slow_cold, where A's
  swing still lets AL fall. The pulse after clean ramps of 10 us to 1 ms ends 25.5 to 33.5 us after
  them, 2.6 to 5.8 us later than before, the detector's release through XCF.
- Found and left: the two capacitors take draws of the kit's cap_cmim mismatch ahead of every
  later device, so the stage's 30 mismatch samples are new ones. In the CI run of 3ee96b9 sample
  14 at slow_cold reads 0.373 and 3.52 kHz (floors 0.6 and 6 kHz): its OTA holds the outputs'
  common mode 34 mV above VCM at 30 dB, and a power-up transient settles there too. With XCF and
  XCAL shorted the sample reads the same, without them it is in range (`signoff/pending`).
- Found and left: with reltol = 1e-3, ngspice's default, in place of the configuration's 1e-4, the
  stage's power-up transient stops at ss, 1.32 V, -40 C 3.6 to 4.2 us into a 10 us ramp, as the
  decoder's outputs rise, with the cell of 09dbfc4 as with this one (gear and trap alike): the first
  8 us of the crossing's `supply_ripple` deck run by hand in ngspice, schematic cells with the OTA,
  A2 and C0 extracted.
- Drawing slip: XCAL's TopMetal1 tab, 1.64 um wide into TopVia1's 1.7 um pad, left a notch that
  the kit's DRC flagged (TM1.b); the tab is drawn at the pad's width.

## The slow path's range

- **What failed.** Mismatch sample 14 at slow_cold read 0.373 and 3.52 kHz (`hpf_mismatch`, CI run
  of 3ee96b9). Its OTA held SLOWO at 1.038 V with VDD at 1.08 V, so XMSLS was off and the fast CMFB
  pair alone held the outputs' common mode, 33.9 mV above VCM. The chains then sat about 30 mV
  above the replica's MR1, and at slow_cold the triode units lost enough overdrive to double Rc.
  `hpf_mismatch` now prints each sample's common mode and XMSLS's current; on the design of
  c974685 (signoff sim, slow_cold, 30 samples, OTA, A2 and C0 extracted) the sample reads +33.9 mV
  and 13 pA, the others -1.5 to +4.4 mV and 0.20 to 2.83 uA.
- **Cause.** The slow path answers the first stage's common-mode current error at GATE by moving
  XMSLS's current about the standing current of the sink XMSLK. That was 1.3 uA at slow_cold (a
  1 um sink), against an error whose sigma is 0.52 uA, so XMSLS went off at -2.5 sigma. The other
  way was as short: SLOWO moves only between the slow pair's tail (plus about 0.1 V) and VDD less
  XMSLS's threshold, which through 30 kOhm gave 1.5 uA at slow_hot. With the OTA alone and a
  current drawn from GATE until the outputs' common mode is 10 mV from VCM (a first form of
  `ota_slow_range`, schematic, nominal devices; sigma from 200 samples), the old path answered
  1.45 / 3.31 uA (down / up) at slow_cold and 1.70 / 1.48 uA at slow_hot: at the corners 2.8 to 5.4
  sigma the short way, at ss_bcs_cold and ss_high_cold 2.9. With all other devices' mismatch switched off (mm_ok = 0, 100 samples,
  slow_cold), the error's sigma splits into the CMFB tails 0.34, the reference fingers 0.26, the
  CMFB mirror 0.22, the load diode 0.19 and the sink 0.10 uA.
- **Attempt 1: range alone.** A source of 12 kOhm, 12 um wide, and a sink of two units gave at
  least 6 sigma each way, but the path's transconductance more than doubled (from 14 uS) and its
  reach with it. After the saturating pulses of `steps` the common mode rang, and its recovery from VSS
  grew from 3.00 to 3.68 us at slow_cold (schematic OTA in the stage, five corners).
- **Attempt 2: a smaller spread.** CMFB tails of 10/2 um copy XMB's 5/1 um at 17.7 uA, not 10 uA,
  and cut the sigma by only 17%; a CMFB mirror of 10/1 um cut it by 4% and took 0.7 degrees off the
  CM margin at fast_cold. Both were dropped.
- **Fix.** XMSLS 21 um wide (seven 3 um fingers) from 8 kOhm, so that SLOWO's window covers about
  30 uS times 0.2 V; XMSLK 2.2 um, a standing 3.5 to 5 uA mid-range; a ceiling XMSLC of about
  12 uA (four copies of XMGD), so that an overload leaves GATE at most 8.5 uA off, within the fast
  pair's reach; a 150 nA slow-pair tail (0.5/12 um, was 400 nA), which keeps the reach of the 14 uS
  path; a 0.5/8 um mirror, which centres the output common mode within 1 mV of VCM. `make
  ota-slow-range` (200 samples a corner, schematic, run on e5ce8a5) finds XMSLS at 1.9 to 6.3 uA
  with sigma 0.41 to 0.65 uA, and the worst of the 2200 samples still answers 2.0 uA each way.
  The nominal devices (`ota_slow_range` without samples, same run) answer at least 3.68 uA down
  (6.6 sigma, slow_cold) and 2.91 uA up (7.0 sigma, slow_hot) at the five corners, and at least
  6.7 sigma at the six crossings. `hpf_mismatch` (signoff
  run of e5ce8a5, OTA, A2 and C0 extracted) reads 0.733 to 1.224 and 7.11 to 12.40 kHz, the common
  mode -2.7 to +2.6 mV from VCM, XMSLS 2.44 to 5.79 uA.
- **What it cost.** The slower slow pair slews SLOWO at 0.06 V/us, and at power-up SLOWO starts
  near VDD with XMSLS off and the larger standing current uncompensated: `startup` reads 16.7 us
  at slow_cold (was 12.4; at most 50). CM recovery from VSS reads 3.38 us at slow_hot (was 3.19 at
  slow_cold; at most 10), from VDD 5.43 us (was 6.07). Tails of 0.5/6 and 0.5/8 um gave 13.8 and
  14.4 us of start-up but 3.33 and 3.16 us of recovery from VSS (schematic OTA); half of XCSL to
  VSS settled the common mode by 11 us but left 16.7 us at GAIN 5, through the differential error
  that the ramp leaves. A faster slew at the same reach needs the slow pair degenerated, not tried.
- In a DC sweep, ngspice's `@device[ids]` keeps the operating point's value; `ota_slow_range` reads
  XMSLS's current as its resistor's drop.

## Offset budget

The offset row draws the kit's mismatch for transistors and resistors; the kit's gate current has
none, so a leakage difference at X does not appear in it. `leakage` prints each side's leakage into
X without the shunts, which is the chain's own gate current less A2's: 0.375 nA a side at fast_hot
with the low range's chain at 27.4 MOhm (CI run of 310abac, OTA, A2 and C0 extracted, nominal
devices). A difference of 10% of 0.375 nA times 27.4 MOhm puts 1.03 mV at the output, which with
the simulated worst case of 1.71 mV (fast_hot, same run) gives 2.7 mV against the 6 mV limit.

## Layout

- In `-dnull` batch, `magic::gencell` with an instance name fails; the scripts call the
  generators' make or draw procedures and place the cell with `getcell`.
- Vias flush with a stripe's end fail the via enclosure rules; metal runs 0.1 um past them.
- The MOS generator puts Via1 and Metal2 on every terminal by default, which shorts the scripts'
  own Metal2 tracks; A2 draws with `viasrc 0 viadrn 0 viagate 0`. The rppd generator's head vias
  leave Metal2 under its minimum area: `vias 0`.
- Magic writes rppd without EXTBlock; A2's script sets the cell's `MASKHINTS_EXTBLOCK` property to
  one rectangle a resistor, each a separate argument (a single quoted string keeps only the first).
- C0's stripes on alternating halves of each row (+,-,+,-) gave the two sides 3% different loads to
  VSS; the pattern +,-,-,+ brings it to 0.1%. C0's bottom plates on Metal4 gave 115 fF between
  the two A2 outputs; on Metal2 it is 60 fF.
- The kit's cmim corners move only the area term, so C0 moves by +-9.9%, not 10%, between corners.
- Magic's `property` command takes at most 200 arguments, so the OTA's 88 rppd segments get one
  EXTBlock rectangle a resistor column in `MASKHINTS_EXTBLOCK`, not one a segment.
- Metal2 tracks 0.3 um wide beside the 0.4 um via pads left M2.b notches; the OTA's tracks are
  0.4 um.
- For the OTA's 17.725 um Miller units the cap generator rounds its top-plate tab centres to 5 nm;
  tabs drawn without the same rounding broke TM1.b.
- Magic extracts each rppd segment's body as a node of its own, joined only by capacitance (about
  4 fF to the substrate a segment); the sign-off holds such nodes with 1e15 Ohm. Removing them did
  not change the stage's convergence at fast_cold (above).

- The bias cell's Metal1 joining a 0.3 um wide strip from below ran past the strip's top and came
  0.07 um from the gate bar's Metal1 (M1.b); on narrow devices the line stops at the strip's top.
  A stacked via pad of the PGATE drop sat 0.15 um from the SLOW gate track (M2.b), which the
  track check does not see; the drop moved.
- A second `gds write` of a generated device cell in one Magic session drops its pSD; a script
  that draws a device cell another script has drawn must draw its own (seen with two scripts that
  shared the unit rppd; the chain's and the replica's MR1 units passed DRC and LVS when built in
  one session).
- `rc_chain_block`'s first cut printed nothing: after a second `op` the first one's vectors are
  gone. One DC sweep over -1, 0 and +1 mV a mode, with the first mode's results kept in `set`
  variables, measures the chain.
- The bias bench compared with `{vdd}` inside its control section, where no parameter is known; it
  takes half of VDD at the transient's last point.

## Verilog-A model

- The first cut of the model bench took Rc from the chain's input resistance (a test step at the X
  end, the current into it) and carried no chain capacitance. At typical the model's low-range
  corner read 1.005 kHz against the transistors' 0.880 kHz (14%; `signoff sim` of the model bench at
  typical, 2026-12-23, OTA, A2 and C0 extracted), while the high range agreed within
  0.4%. Cause, in two parts:
  - the chain's gate capacitance, 2.03 pF a side at typical spread along 33.8 MOhm, puts a pole
    near 6/(2 pi Rc C) = 14 kHz into the DCOC loop and lowers the low range's corner by about 6%
    (the high range leaves a tenth of the chain and a hundredth of its RC product);
  - the chain's gate current grows with its channel potential, so a conductance runs from the
    channel to VGC all along it. The current into the stepped end reads 6% more than the current
    that arrives at the other end (31.7 against 33.8 MOhm at typical); the loop's corner follows the
    transfer resistance, not the input resistance.
  Fix: `benches/model_chain.sp` steps the output end and reads the current at the X end, and
  measures the chain's capacitance with both ends driven differentially; the model draws the chain
  as four RC sections. The error is now 0.81% at typical and 2.63% at slow_cold, the worst of the five
  corners (model against the stage with the OTA, A2 and C0 extracted and the other cells on
  schematic; the model bench in the CI run of 1c37b7b).
- The offset bench's operating points carry the 20 mV source offset, so the model's output offset
  is A2's input offset plus the source offset over 1 + L0 (0.11 mV at typical). The model bench
  runs the model once with vos2 at the transistors' output offset and corrects vos2 by the
  difference: the two agree within 0.1 uV.

## Decoder benches and flow

- `logic_bench`: with the adc_bridge's unknown band (in_low 0.3 VDD, in_high 0.7 VDD) d_cosim lost
  output changes from Icarus: pins passing through x made the outputs change twice at one time, and
  falls were lost. Fix: one threshold at VDD/2.
- d_cosim does not advance Icarus at an operating point, and an Icarus run inside d_cosim cannot
  restart for a second analysis ("This VVP simulation has already run"). So the decoder cannot take
  part in an op or an AC analysis: `logic_bench` measures gain, bandwidth and corner from tones in
  two short transients a code, one ngspice run each.
- With ngspice's default trapezoidal rule the model stopped with "timestep too small" at A2's
  outputs when SETTLE fell or the taps came on from a held DC input; `logic_bench` runs with
  method=gear, as the stage's benches do.
- The model's OTA limits its target (Vmax tanh(A0 vid / Vmax)) before its pole, so it slews at
  about 2 pi fp Vmax: 38.5 mV/us at typical, 26.9 at slow_cold and 100.7 at fast_hot (model
  records). The first tones of `logic_bench` slewed into triangles; the bench now uses tones of
  microvolts to 1 mV at the outputs. An OTA that limits its slope from the input
  (d(vod)/dt = SR tanh(wu vid / SR) - wp vod, with a clamp at +-Vmax) and a single-pole A2 was
  tried: the transients of `logic_bench` and the model's records then stopped with 'timestep too
  small' at A2's outputs or ran for minutes, and it was taken back. So the model's large steps
  build up over microseconds; the high range's gain-step kick reads about 25% short of the gain
  change times the offset, and the transistors' slew rate is not compared.
- `flow`: the routed netlist had `assign hi = hpsel`. The timing-driven placer's remove_buffers
  took out synthesis's buffer, and buffer_ports leaves a port-to-port net alone. Fix:
  GPL_TIMING_DRIVEN = 0, so a buf_1 drives hi.
- ngspice control blocks take `<` and `>` as redirects (write `lt` and `gt`), and a `.csparam`
  named `vdd` is shadowed by the node `vdd`.
- The model's first A2 swing came from a block deck loaded with 16 kOhm a side, and the model's
  offset ceiling at slow_cold read 39.3 mV at the source against the transistors' 45 to 50 mV
  (`make offset-ceiling`). The ceiling is taken at 30 dB, where the Rd string is 31 kOhm a side;
  with that load `benches/model_a2_swing.sp` reads 1.105 V at typical (A2 extracted; the model
  bench run by `make model-records` of 2026-12-23 22:49 UTC), and the model's ceiling at slow_cold
  is 46.9 mV (model records of 2026-12-23 23:28 UTC, from the model), inside the transistors'
  interval (schematic cells).
- The model's records stopped with 'timestep too small' at a gain step with 10 ns edges on the
  decoder's lines once A2's swing was taken at the 30 dB load (1 ns edges had stopped some cases
  before). The records use 100 ns edges; the kick settles over tens of microseconds and more, so the
  edge does not set them. Each run of the records also repeats its decks with 1 ns edges and lists
  the cases that stop.
