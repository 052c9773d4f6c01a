Design review
=============

The plan was reviewed before design work began, and a second set of cases was raised against the
plan and the specification later. Each row gives the failing case, its severity, the fix taken (or
the reason for none) and the test or run that covers it. A row whose test belongs to a part that is
not built yet says so, and that part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - Rd drawn into the OTA inputs returns the cancellation current through the tap switch, so
       the injection gain becomes 1 + Ron/(Ra || Rb) (1.35 at 30 dB) and the corner moves with gain.
     - serious
     - Rd injects into the tap node on the string side of the tap switch. The differential shunts
       sit on the string side too, so a tap switch carries only the OTA's gate current.
     - ``hpf`` at all six gains in both ranges, every corner: ``low_khz``, ``high_khz``,
       ``spread_low`` and ``spread_high`` (largest to smallest corner across gains) and
       ``tap_share_pct`` (AC current in the tap switch over the injection current, at the corner).
   * - Mid-supply switches at slow_cold: a minimum-length switch has ten times its typical
       resistance, which breaks the OTA margin (shunt), the 0 dB corner (Rd) or the noise (tap).
     - serious
     - The tap, shunt and Rd switches are 1 um long and the chain's bypass switches 0.5 um, each
       sized at its worst corner. The switch resistance is highest at slow_hot, not slow_cold
       (mobility falls faster with heat than the threshold does), so the signal-path switches are
       sized there. The typical Ron of the shunt and Rd switches is taken off their resistors.
     - ``ota_loop`` prints ``ron_tap_ohm`` and ``ron_shunt_ohm``, ``hpf`` prints ``ron_rd_ohm``,
       ``noise`` prints ``ron_tap_ohm``; all run at every corner with the 0 dB low-range case.
   * - VGC headroom: with a 0.5 V threshold the chain needs VGC above VDD at slow_cold.
     - serious
     - Chain devices are at least 4 um long, MR1 sits symmetrically about VCM with at most 50 mV
       across it, and the replica amplifier's output reaches VDD - 0.12 V.
     - ``replica_loop`` at every corner prints ``vgc_v``, ``headroom_v``, ``rc_mohm`` and
       ``rc_high_mohm`` (from a DC test current) and the margin; ``hpf`` at slow_hot and slow_cold.
   * - The chain rectifies a 0.8 Vpp output swing, so X settles 50 to 100 mV below the output's
       level and starves an nMOS tail in A2 at slow_cold.
     - serious
     - A2 keeps an nMOS pair at L = 2 um, whose range reaches VCM - 0.1 V at slow_cold. A pMOS pair
       was not taken: its tail would need more than the 1.08 V supply.
     - ``hd3`` in both ranges at every corner prints ``x_shift_mv``, ``a2_tail_v`` (the lowest voltage on A2's tail) and the
       offset with the tone (``offset_mv``).
   * - X's common mode reaches its level only through Rc (about 185 us in the low range), and A2's
       outputs low at 0 dB pull the OTA's input common mode to about 0.36 V.
     - serious
     - A settle pulse from ``amidcoc_bias`` closes a bypass that leaves a hundredth of each chain
       for about 20 us after power-up. A2's CMFB pulls its outputs to VCM with its input pair off.
     - ``startup`` from X at 0 V at HPSEL 0 and 1 and GAIN 0 and 5; ``dcoc_loop`` in the settle
       mode.
   * - Leakage at X was budgeted at 15 pA; the kit's gate current is 28 pA at typical and 181 pA
       at ff and 85 C.
     - minor
     - The offset budget carries 10% of 0.2 nA times Rc as its side-to-side term.
     - ``offset`` prints both ranges and ``x_minus_out_p_mv``, ``x_minus_out_n_mv``.
   * - The worst of 30 samples was budgeted at 2.5 sigma.
     - minor
     - Budgeted at 3.2 sigma.
     - ``residual_offset`` itself, 30 samples at every corner.
   * - rppd's temperature coefficient was left out of the corner's spread.
     - minor
     - The budget carries it.
     - ``hpf`` at slow_hot.
   * - The DCOC polarity was ambiguous and could be read as positive feedback around A2.
     - minor
     - Every connection and sign is fixed in ``amidcoc`` (C0 from A2's inverting output to the
       non-inverting input's X node, Rd from A2's non-inverting output to tap P).
     - ``dcoc_loop`` prints ``phase_lf_deg``; the ``offset`` operating point shows millivolts.
   * - The main bench's gain reference: the source EMF is 3.6 dB above the pins at 30 dB.
     - minor
     - ``main.gain_error_db`` is taken from the input pins.
     - ``main`` itself.
   * - A gain step while running kicks the output by the change of gain times the input offset.
     - minor
     - The datasheet states it, and the model's settling records include a gain step.
     - ``make model-records`` (outside CI), from the model at typical, slow_cold and fast_hot: the
       0 to 30 dB step with 20 mV at the source kicks the output by -395 mV at typical, and it
       settles within 1 mV in 964 us (low range) and 104 us (high range); 1171 us and 128 us at
       slow_cold. Recorded in the model's records.
   * - A2's swing caps the correctable offset near 26 mV at the source at slow_cold.
     - minor
     - The datasheet states the ceiling.
     - The model's records put it at 46.9 mV at slow_cold (``make model-records``).
       ``make offset-ceiling`` (``offset_ceiling``, schematic, slow_cold, no mismatch), run once
       outside CI: the residual stays at 0.22 mV up to 45 mV at the source and reaches 64 mV at
       50 mV, where A2's outputs stand 1.01 V apart. The ceiling is higher than the plan's estimate
       because A2 swings about 0.5 V a side.
   * - A floating GAIN or HPSEL pin leaves the decoder's gates at mid-supply.
     - minor
     - The pins are specified as driven, in the README's pins and the datasheet.
     - ``logic_reset`` (Icarus, in CI): every input starts unknown, then all 16 codes of GAIN and
       HPSEL are driven and the outputs still unknown are counted (``unknown_outputs``, row
       ``logic_unknown_outputs``, at most 0).
   * - The OTA's tail at slow_cold (checked, no fault: about 0.13 V left at VDD/2).
     - none
     - None needed.
     - ``bandwidth`` and ``ota_loop`` at slow_cold.
   * - The bandwidth budget took the 500 Ohm source into the feedback factor, but the
       specification takes gain from the input pins, where it drops out (0.030 instead of 0.044
       at 30 dB, so 60 MHz of GBW gives only 1.8 MHz).
     - serious
     - ``bandwidth`` measures V(OUTP,OUTN)/V(INP,INN) at the pins, and the OTA is sized for at
       least 85 MHz of GBW at slow_hot.
     - ``bandwidth_30db`` at every corner.
   * - The high-pass corner depends on the replica's matching (MR1 against the chain, the replica
       amplifier's offset, the OTA's output common mode), but only the offset row draws mismatch.
     - serious
     - Project rows ``hp_corner_low_mismatch`` and ``hp_corner_high_mismatch`` run the corner at 30
       dB with 30 fixed-seed mismatch samples at every corner (the corner moved by under 1% between 0 and 30 dB in every sample tried).
     - ``hpf_mismatch``.
   * - The start-up row times each node to its own final value, so a circuit that locks with its
       outputs low (GAIN 0, slow_cold, input pair starved) still passes.
     - serious
     - ``startup`` takes its final values from the correct operating point at the corner and
       watches OUTP, OUTN and A2's outputs too. The OTA's CMFB recovers from low outputs.
     - ``startup`` at every corner.
   * - ``replica_loop`` combined its two injections with the current ratio's sign inverted
       (``ti = -(1 - ib)/ib``): on a plain loop with T = 4 at DC that formula gives -41. It read
       88.9 deg at typical and 86.6 at fast_cold.
     - serious
     - Every loop bench now sources one combination, ``benches/loop_gain.ngs``, and only names its
       driving and loaded nodes and the current through its probe. The replica margin reads 80.4
       deg at typical and 73.4 deg at fast_cold.
     - ``make test``: known loops (T = 4 single-ended, T = -4, T = 4 differential) run through the
       script, within 0.02 dB, 0.3 deg and 0.2% of the crossover; ``replica_pm`` at every corner.
   * - ``replica_loop`` drove the chain ends from ideal sources with 10 pF at X.
     - minor
     - ``replica_loop`` runs the whole stage with its probe in place, like the other loop benches,
       and measures Rc there with +-0.1 nA (low range) and +-1 nA (high range) into XP.
     - ``replica_pm`` at every corner.
   * - With the CMFB broken the OTA's common-mode return ratio is negative at DC (78 dB at -180
       deg) and passes below -180 deg at high gain, so the closed loop is only conditionally stable.
     - serious
     - The path: the input common mode follows the output common mode through the feedback
       strings, and the OTA's first stage turns it back into output common mode with a gain of +17
       to +23 with the CMFB open. The cause is the tail's output conductance (120 uS at 0.3 V):
       with an ideal tail the gain is 0.22. Part of it (a quarter) came from the pull-down bleeds,
       whose 1 um devices did not match the reference's 12 um bleed; they are now eight fingers of
       it. The rest is a 0.1% mismatch of the tail current's split between the pair and the load
       reference, which no size removes. It is harmless: it is a current of about 0.1 uA per volt
       of common mode against the tens of microamperes that the CMFB commands at the loads, so a
       saturated CMFB still pulls the right way, and the small-signal loop would need to lose 77 dB
       of gain to change its encirclements. The differential loop's -180 deg at DC comes from the
       offset loop, see the benches' notes.
     - Loop benches sweep from 0.01 Hz and print ``min_phase_*_deg``; ``steps`` at every corner:
       a 50 mV source common-mode step, a 20 uA common-mode pulse, a 50 mV differential step and
       0.5 mA pulses that drive both outputs into each rail (project rows ``cm_recovery_low``,
       ``cm_recovery_high``, ``dm_step_overshoot``).
   * - At slow_cold the OTA's nMOS cascodes sat at Vds = 54 mV against Vdsat = 107 mV (XMRC 47
       against 109 mV) while the pair kept 180 mV over its Vdsat.
     - serious
     - The pair's fingers went from 10 to 7 um, which moves 25 mV from the tail (which had 60 mV to
       spare) to the cascodes. The rest is not reached: the boosters set the pair's Vds with a
       weak-inversion Vgs that falls by 150 mV from -40 to 85 C, so the pair has spare at cold and
       none at fast_hot. Wider cascodes (6 mV), a wider output device (the reference branch's
       cascode no longer tracks) and a weaker booster (GBW 46 MHz at fast_hot) were tried; see the
       design notes. The cascodes stay about 20 mV into triode at slow_cold, where the boost keeps
       the OTA's gain at 87 dB.
     - ``ota_block`` (gain, GBW) and ``ota_headroom`` (each device's Vds less Vdsat, schematic
       only) at every corner, ``make ota-headroom``; project row ``ota_gbw`` on the extracted OTA.
   * - The kit's gate current has no local mismatch, so the offset row cannot see a leakage
       difference at X (about 0.4 nA a side at fast_hot).
     - serious
     - ``leakage`` prints each side's leakage into X and their difference, from each chain's drop
       and its resistance measured in the same run; the design notes' offset budget adds a stated 10%
       leakage difference times Rc to the simulated worst case.
     - ``leakage`` at every corner (``leak_p_na``, ``leak_n_na``, ``leak_diff_na``, ``rc_low_mohm``).
   * - The settle pulse collapsed on slow supply ramps (0.86 V peak for 100 us, 0.51 V for 300 us),
       because RAMP followed VDD only above 25 mV/us.
     - serious
     - A slope detector with a standing current in every node (4 pF into a regulated common gate,
       compared with a matched diode) holds RAMP at VDD while the supply rises, down to well under
       the 1.2 mV/us of a 1 ms ramp; the pulse ends 22.9 to 27.7 us after ramps of 10 us to 1 ms
       (``bias_block``, extracted).
     - ``startup`` adds a 1 ms ramp at GAIN 5 in the low range (project row ``startup_slow_ramp``)
       and watches 250 us past each ramp's end, at every corner.
   * - ``ota_loop``'s runs printed "Pivot for step ... not found" at typical.
     - minor
     - The bench's DC test copy of the gain network left its unused taps on off switches only; each
       is tied to mid-supply through 10 MOhm. The operating point still reaches its solution by
       source stepping after gmin stepping fails in every stage bench; the r3_cmc resistors warn of
       voltages beyond their vmax during the stepping.
     - ``ota_loop`` at every corner.
   * - Crossings of the specification's ranges (ss with bcs passives, ff with wcs passives, ff at
       1.08 V and 85 C, ss at 1.32 V and -40 C) were not run.
     - serious
     - ``make crossings`` runs each block's shortest bench there. Its first run found the gain step
       at -2.04 dB at ff, 1.32 V, -40 C with wcs passives (GAIN 1, high range): the operating point
       had fallen back to ngspice's transient op and returned with the settle pulse on. Every stage
       bench now starts its operating point from the working state (the benches' notes), which
       reads +0.040 dB there. The crossing is not kept as a row of its own, since a corner in the
       project's configuration would run every stage bench there; at the locked corners the same
       failure shows in the gain and high-pass rows, as it did at the crossing.
     - ``make crossings`` (outside CI), recorded in the crossings record. Its run of
       2026-12-23 21:09, with the OTA, A2 and C0 extracted and the settle timer's slope detector,
       met every row at all six crossings except the stretch row ``x_leakage`` (0.264 nA against
       the plan's 0.2 at ff, 1.08 V, 85 C), and no operating point fell back. ``gain`` and ``hpf``
       at every corner in CI.
   * - The drawn OTA and A2, simulated extracted in the stage, left the operating point to ngspice's
       transient-op fallback at fast_cold (corner 61 kHz in two of twelve ``hpf`` cases).
     - serious
     - A 300 GOhm shunt from every node to ground (``rshunt`` in the stage's configuration) lets the
       operating point converge; its effect on the figures is stated in the benches' notes. Other attempts
       are in the design notes.
     - Every locked row of ``signoff/amidcoc.toml`` at every corner, with the OTA, A2 and C0
       extracted.

Review of the second landing
----------------------------

The review of the landing of issues 6 and 7 (commit fb3acad) raised these cases; each was shown by
a run on that commit's sources.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - A plain testbench (no nodeset, no shunts) at fast_cold, GAIN 5, HPSEL 1, falls back to
       ngspice's transient op and returns with SETTLE high: corner 61.3 kHz, gain 3.74 dB low.
       Every op in CI went through failed Newton and gmin stepping.
     - serious
     - Three recorded attempts at an op by Newton alone from ngspice's default start (design
       notes, review of the second landing): the kit's own standard cells fail it at fast_cold, so
       it stays open in ``signoff/pending`` with its iteration counts. The 300 GOhm shunts stay, a
       user instruction of the datasheet. ``gminsteps=0``, KLU and dropping the nodeset were tried
       and taken back (mismatch samples at fast_cold fell back more often). The stage benches now
       start from a nodeset of the working state at each corner, generated from the circuit
       (``make nodeset``), with which Newton converges in tens of iterations; a user's testbench
       needs none of it.
     - ``plain_op`` at every corner, GAIN 0 and 5, both ranges, no nodeset, the configuration's
       options: rows ``plain_op_fallback``, ``plain_op_settle`` and ``plain_op_newton`` (pending),
       with each case's Newton iterations. Every bench that starts from the stage's op prints
       ``settle_v`` with a row ``settle_off_*``.
   * - The shunts hide about 30% of the leakage into X (0.403 nA a side at fast_hot without them
       against 0.284 nA with them).
     - minor
     - ``leakage`` runs without shunts (``.options rshunt=1e30``); the offset budget, README and
       datasheet take its figure.
     - ``leakage`` at every corner (stretch row ``x_leakage``).
   * - The low range's corner sat off centre under mismatch: 6.8% above the 0.6 kHz floor and 31%
       under the 1.5 kHz ceiling.
     - minor
     - The chain has 92 units a side, 8 fewer in the part that the range bypass shorts. The high
       range's spread under mismatch (about 1.85 to one) is wider than the 1.848 that a 15% margin
       at both ends allows, so the high range cannot keep 15% at fast_cold by centring alone.
     - ``hpf``, ``hpf_mismatch`` (30 samples, every corner) and ``model``.
   * - No planted fault moves a figure of the model: ``bypass_tap`` failed ``hp_corner_high``, a
       transistor figure.
     - serious
     - The command bench ``model_corners`` prints the model's own corners with its parameters
       taken from the blocks at the corner (rows ``model_corner_low``, ``model_corner_high``);
       ``bypass_tap``, planted in the chain's schematic and layout script, now fails
       ``model_corner_high``. The README's sentence is corrected.
     - The fault ``bypass_tap`` in ``signoff run signoff/amidcoc.toml``.
   * - The residual offset ran only on extracted cells; the specification judges it on schematic
       transistors too.
     - serious
     - ``sweeps/amidcoc_schematic.toml`` runs ``offset`` with every cell on its schematic, 30
       samples at every corner (row ``residual_offset_schematic``).
     - ``make offset-schematic`` (``signoff run sweeps/amidcoc_schematic.toml``, about 25 minutes,
       outside CI); its run is recorded in the README.
   * - The benches' notes said ``hpf_mismatch`` runs 0 and 30 dB; the model bench fixed ``ron_rd``,
       ``rsh*``, ``ron_tap``, ``vhead`` and ``sr`` at typical values; ``ota_loop`` called its CMFB
       probe exact; A2's loads and output devices are mirrored, not common-centroid, and its
       extracted coupling onto X is asymmetric (IBN to VIM 1.74 fF, to VIP 0.45 fF).
     - minor
     - The notes say 30 dB alone. ``model_networks`` measures the tap switch and the five shunts at
       the corner; ``ron_rd`` (the share of the measured Rd path that the model gives the switch),
       ``vhead`` and ``sr`` (large transients only) stay nominal, as the model bench says. The
       probe's note now says what it leaves out (the gate resistor's pole near 1 GHz). IBN carries
       only the bias: a disturbance on it reaches X through the 1.29 fF difference against X's
       Miller capacitance C0·(1 + A2), about 20 nF: 6e-8 of the disturbance. A2's mirrored loads cancel no
       gradient across its axis; the offset row draws only random mismatch, so a gradient's share
       is not simulated (open in the README's known weaknesses); A2 was not redrawn.
     - ``model`` and ``model_corners`` at every corner; the benches' notes.
   * - A supply step or ripple after power-up fired the settle pulse again (corner 110 kHz).
     - serious
     - The pulse's end disarms the slope detector; a power-on level re-arms it.
     - ``supply_ripple``, ``supply_step``, ``bias_block``.
   * - Supply ripple present from power-up held the settle pulse on (corner 110 kHz).
     - serious
     - A capacitor on the detector's diode makes the comparator read the mean slope, zero for a
       ripple; one on the power-on level keeps it low while the supply ramps.
     - ``supply_ripple_up``, ``bias_block`` (``bias_ripple_end``).
   * - At slow_cold one mismatch sample turned the OTA's slow CMFB source off; the output common
       mode sat 34 mV high and halved the corner.
     - serious
     - The slow source stands mid-range: 6.6 sigma of range each way.
     - ``hpf_mismatch`` (``cm_*_mv``, ``slow_*_ua``), ``ota_slow_range``.
