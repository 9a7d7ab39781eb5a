Design review findings
======================

The SKY130 track-and-hold is sized by ``bin/blest size sky130 th`` and signed off by
``signoff run signoff/th-sky130.toml``. This note keeps the findings of the plan's design
review (R1 to R10) and of the second review of the plan (cases 1 to 5), with what covers
each of them now. Figures name the run that made them.

Review of the first plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The CMOS hold switch cannot conduct on both halves at slow_cold, so its pole falls
       inside the track loop.
     - serious
     - The reference diode that sets the virtual ground ``vri`` is widened by the sizer
       until the nfet_01v8_lvt half has 0.25 V of overdrive at every corner (12 fingers,
       0.253 V at slow_cold). The pfet width is chosen for the smallest worst-corner
       charge, and the switch pole is checked against 3 x f3dB at every corner.
     - ``tests/size.test`` (size-2.1 to size-2.4, one case on each side of the overdrive
       and pole bounds, and size-3.7 for a bound no diode can meet); the charge table of the
       sizing report; the bandwidth and settling rows at slow_cold; the phase_margin
       row, whose loop bench keeps the steering switch inside the loop (65.3 deg at
       slow_cold after RC extraction, ``signoff run signoff/th-sky130.toml`` at 477927a).
   * - R2
     - A constant-gm bias spreads the branch currents 2.2 times over the corners.
     - serious
     - Every branch mirrors ``iref``. The sizer sums the supply current at every corner
       and stops a sizing over 2 mA, naming the corner.
     - size-2.5 and size-2.6 (just past and just under 2 mA), size-3.6 (whole sizing
       against a 1.7 mA budget); the supply_current row at all three corners.
   * - R3
     - A pedestal that follows the bias moves full scale off centre.
     - serious
     - The pedestal sink mirrors ``iref`` (6.4 x 20 uA = 128 uA). The window is computed
       around ``vrg`` at every corner.
     - The inl row and the sizer's per-corner INL prediction come with the ramp bench
       (issue 3); the row stays in ``signoff/pending`` until then.
   * - R4
     - A halve-Gmf patch in the netlist writer misses the layout.
     - serious
     - The patch will act in the sizer after C is fixed, so netlist and layout follow
       the record.
     - Not built yet (issue 4); both fault rows are in ``signoff/pending``.
   * - R5
     - Halving only the pair of a degenerated Gmf barely moves it.
     - serious
     - The patch will halve every device of the Gmf cell.
     - Not built yet (issue 4).
   * - R6
     - The follower cuts off at a full-scale step.
     - serious
     - The follower has a constant sink of 280 uA, above the 256 uA peak, and a
       regular-threshold nfet on the first-stage output (``integ.boost``) that adds sink
       current only when a large step raises that node. The window allows the follower
       to source quiescent plus peak current. See F1 below for the case that made the
       boost necessary.
     - size-2.7 and size-2.8, integrator-4.5; the step bench runs both directions on
       both channels at every corner.
   * - R7
     - Hold-state PSRR is below 40 dB with a single common-source stage.
     - serious
     - The integrator is now a two-stage Miller amplifier with a DC gain of at least
       100 from ``g`` to ``vh``. The gain alone does not close the row: see F6 below.
     - The ``integrator_gain`` row (``loop.gain_db``, at least 40 dB at every corner
       after extraction); the psrr bench comes with issue 3 and its row stays in
       ``signoff/pending``.
   * - R8
     - The CI budget does not fit 60 minutes on 2 cores.
     - serious
     - One whole extracted run was timed on 2 cores (Sign-off time, in this folder).
       ``make signoff`` prints the duration of each run.
     - The recorded run and the timing line in CI's output.
   * - R9
     - Lone-maximum figures can print negative.
     - minor
     - The supply bench prints the magnitude of the mean vdd current at each level and
       the largest of them.
     - The supply row (idd_ma 1.52, 1.68 and 1.78 mA at slow_cold, tt and fast_hot in
       the recorded run). The stand-in tests
       with a case of each sign come with issue 3.
   * - R10
     - The oscillator's pushing and spread are out of reach of the plan's equation.
     - minor
     - See case 4 below.
     - The osc rows stay in ``signoff/pending``.

Second review of the plan
-------------------------

1. **PSRR read only at out.** The output select always connects the held channel, so a
   bench reading ``out`` never sees the track path. The psrr bench is not built yet. Its
   rule is in the pending row: read the tracking channel at ``vh_a`` or ``vh_b`` and the
   held one at ``out``, and report the worst of the four.
2. **Hold PSRR at a leakage-set operating point.** In .ac the held integrator has no DC
   feedback. The psrr bench is not built yet. Its rule, in the pending row, is a
   transient with the clock stopped and a small 1 MHz supply sine, for both channels.
3. **No source or load capacitance.** Held for the plan and fixed here: ``spec/th.tcl``
   gives 0.2 pF at ``iin`` and 0.25 pF at ``out``, and every bench carries both. The
   sizer counts the source capacitance in the switch pole. On the schematic the step
   bench gave 0.022, 0.026 and 0.022 LSB at slow_cold with 0, 0.2 and 0.6 pF at ``iin``,
   and 0.24, 0.23 and 0.51 LSB at fast_hot, so three times the specified driver
   capacitance just reaches the limit (``signoff sim`` on a copy of the step bench,
   commit a7755e1).
4. **The starved ring can't meet either oscillator row.** Not built yet. The pending rows
   of both oscillators say that the replica-biased supply has to come into the first
   release.
5. **Logic-noise edges at three phases only.** Not built yet. The pending row of the
   logic_noise row carries the rule: repeat with the logic clock delayed in 0.5 ns steps
   over 5 ns and report the largest change.

Review of the two-stage integrator
----------------------------------

Before the new integrator was drawn, its structure note and the specification were
handed to one reviewer, who hunted for cases that break it on the schematic at the
three sign-off corners and at the four crossings (ss at -40 C and 1.98 V, ff at
125 C and 1.62 V, ss with low R and C, ff with high R and C). The candidate had seven
hold units, a shared sink bias ``vbn`` and no boost device. The reviewer's decks were
rerun on the drawn design where the table says so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - ss at -40 C and 1.98 V, 0 to 256 uA step with a 50 ps edge: the follower cuts
       off, the second stage winds up, and the loop limit-cycles (118.3 LSB).
     - serious
     - The boost nfet on ``o1`` (20/0.5, about 15 uA at rest, about 470 uA with
       ``o1`` 0.3 V up at tt). The same deck on an earlier schematic (eight or nine
       hold units) settled to 0.05 LSB; not rerun on the final eleven-unit sizing. After
       RC extraction the same mechanism returns on the 0 to 256 uA step at every corner
       (the settling row in ``signoff/pending``; The integrator amplifier, Settling after
       extraction).
     - The step bench at every corner; the boost currents are in the sizing report.
   * - F2
     - A channel that starts tracking a full scale away kicked the shared ``vbn`` and
       moved the other channel's held value by 21 to 34 mV, back within 0.5 LSB only
       12 to 17 ns into the hold phase.
     - serious
     - Each integrator biases its own sink (``integ.sinkleg``, ``integ.sinkref``). On
       an earlier schematic (eight or nine hold units) the disturbance was 0.14 to 0.67 mV at tt, slow_cold, fast_hot
       and both ss crossings, back within 0.5 LSB 4.7 to 6.1 ns into the hold phase.
     - Not gated yet; the logic_noise and offset benches of issue 3 will see it.
   * - F3
     - Full-scale settling 0.68 LSB at the ff crossings: at 256 uA ``vh`` sits near
       0.06 V, where the Gmf pair is in triode and the loop crossover halves.
     - serious
     - The window's lower edge now keeps the Gmf pair's source 0.1 V over its mirror
       drain (0.237 V at fast_hot), and the sizer picks the ``vrg`` diode (16 fingers
       instead of 64) that gives the widest narrowest window, which lifts ``vrg`` to
       0.346 V at fast_hot. The Gmf prediction also counts the pair's body effect. The
       two ff crossing decks settled to 0.05 and 0.14 LSB on an earlier schematic (eight or nine hold units).
     - The step bench at fast_hot; the other crossings stay in
       ``blest:th-sky130-crossings``.
   * - F4
     - INL 0.74, 0.81 and 13.4 LSB at tt, slow_cold and fast_hot (ramp), up to 21.7
       LSB at the ff crossings. The Gmf pair leaves saturation at fast_hot and the Gmf
       tail has 91 mV at slow_cold.
     - serious
     - Open: the Gmf needs more linear range and tail headroom at 1.62 V, and ``vrg``
       must hold across corners. No Gmf change was made in this issue.
     - The inl row in ``signoff/pending`` (issue 3).
   * - F5
     - The follower sink leaves saturation at 256 uA on every ff corner (52 to 92 mV
       short), so it carries 235 uA at fast_hot.
     - serious
     - The window lift of F3 keeps ``vh`` above about 0.2 V at 256 uA, and the boost
       device supplies the step current there. Not rerun on the saturation bench.
     - The ``integrator_gain`` row at 256 uA.
   * - F6
     - Hold PSRR 37.4 to 39.0 dB at every corner: the supply reaches the held value
       through the n-well of the input pair.
     - serious
     - Proposed, not built: feed the pair wells from ``vdd`` through about 1 Mohm with
       MIM capacitors to ``vss`` (42.4 to 43.9 dB with an ideal resistor). Tying the well
       to the pair source put the pair in triode at fast_hot.
     - The psrr row in ``signoff/pending`` (issue 3).
   * - F7
     - Hold loop at the 256 uA level: 51.8 deg and 4.0 dB gain margin at fast_hot,
       46.1 deg at ff with 1.62 V.
     - minor
     - The window lift of F3 raises ``vh`` there. Not rerun for the hold loop.
     - The sizing report's hold-loop margin (at least 45 deg, checked by the sizer).

The reviewer also found no failure in start-up from a ramped supply, the outer-loop
margin (at least 58 deg), bandwidth (115.6 MHz lowest, at ff with high R and C),
supply current (1.849 mA), offset without mismatch (0.04 mV) and droop (0.04 LSB),
all on the candidate schematic.

Review of the post-layout repairs
---------------------------------

One reviewer read the plan and the four repair issues before they were filed; each
finding changed the issue text. The rows that issue 14 (the hold loop) had to cover:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R12
     - With a resistor across C for the DC point, the held ``vh`` sits at ``vri``
       whatever the input, so a hold bench at 0, 128 and 256 uA measures the held
       channel at one level only.
     - serious
     - A DC source in series with that resistor sets the held level to the tracked
       ``vh`` at 0, 128 and 256 uA; the figure is the worst of six runs.
     - The ``hold_margin`` row; ``tests/hold.test`` (a stand-in whose margin depends on
       the level, hold-6.1; a held level just inside and just outside 1 mV of the tracked
       one, hold-3.7).
   * - R13
     - A sizer that needs an extraction cannot size a new kit; a record from an earlier
       layout passes; RC piece names change between extractions.
     - serious
     - The wiring record holds rounded net totals, net-pair couplings and pin-to-pin
       resistances with the SHA-256 digest of the sizing record it came from; a kit
       without an extraction starts from its allowance file; ``make wiring`` runs at most
       three rounds and records them; ``make check-wiring`` fails on a stale digest.
     - ``make check-wiring`` in CI; ``tests/wiring.test`` (wiring-4.4, another
       extraction with other piece names gives the same record; wiring-5.4 and 6.8, a
       stale digest fails; 6.6, the allowance only before extraction).

Findings of issue 14 (the hold loop after extraction):

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - H1
     - The extracted hold loop had 34.8, 47.3 and 30.5 deg at tt, slow_cold and
       fast_hot against 67.1 to 71.5 on the schematic; junctions (5.1 deg), wiring with
       its couplings (16.9), the ``d`` and ``s`` nodes (6.5) and the ``vh`` wire
       resistance (4.6) made the loss at tt.
     - serious
     - Junctions on every device card, the wiring record, the loop model with all four,
       the nulling resistor, and the sizer's simulated hold margin on the wired
       schematic (The integrator amplifier, The hold loop after extraction).
     - The ``hold_margin`` row after RC extraction (at least 60 deg at every corner);
       the sizer's simulated figure came within 1 deg of the extracted bench for six
       sizings (0.5 deg for the committed sizing G).
   * - H2
     - The full-scale step kept a limit cycle whose figure moved with the extraction's
       node numbering.
     - serious
     - Fixed with sizing G. The ringing that remained with sizing A at 64.7 deg of
       hold margin was a gain margin of about 3 dB near 590 MHz (the zero of the
       nulling resistor and Cc). The sizer and the bench print the gain margin. Sizing
       F asked 6 dB of the loop model alone and kept 4.2 to 5.2 dB after extraction;
       its step still rang (2 to 7 LSB peak to peak late in the hold phase at tt) and
       its settling moved by 0.08 LSB between sign-off runs, from an extraction that
       attaches the same parasitics differently. The sizer now holds the simulated hold
       loop to 6 dB; G keeps 6.3 to 6.9 dB after extraction, its step is quiet late in
       the hold phase (0.3 LSB peak to peak at most), three sign-off runs give its
       settling within 0.012 LSB of each other, and its bandwidth at slow_cold is
       115.0 MHz (114.9 in CI), under the 121 MHz that the issue asked for, because the gain margin
       takes a twelfth hold unit (The integrator amplifier, The gain margin in the
       simulated loop, What is left of settling).
     - The hold bench's gain margin in its log; the sizing report's simulated gain
       margin; tests integrator-6.1 to 6.5; the settling row in ``signoff/pending``
       with G's figures; the run tables of What is left of settling.
   * - H3
     - Gmf was 16 to 22 % low after extraction, partly through 90.5 and 82.1 ohm between
       the degeneration resistor and the pair sources.
     - serious
     - The sizer shortens the resistor by the recorded wiring resistance (99 ohm in
       all), and the predicted Gmf counts it.
     - The sizing report's ``Rs`` line; the bandwidth row.
   * - H4
     - The loop model left 16 to 17 deg between itself and the extracted bench.
     - serious
     - The model reads 0 to 7 deg high; the sizer's figure is the simulation on the
       wired schematic, which is within 1 deg.
     - The sizer-against-bench table of The hold loop after extraction.
   * - H5
     - With the ringing gone, the held value still misses by 1.6 to 1.9 LSB: the
       other channel starts its own full-scale step at the same clock edge, and the
       ``iin`` node it moves (0.561 V against 0.526 V three nanoseconds after the
       edge) reaches the hold capacitor while the steering switch turns off.
     - serious
     - Not fixed; the switch and clock edges are the subject of the channel-matching
       issue.
     - The settling row in ``signoff/pending``; What is left of settling in The
       integrator amplifier.
   * - H6
     - The loop model's track margin read 61.0 deg at fast_hot for sizing E and the
       extraction 59.87 deg, so a sizer held to the row itself lands on it.
     - moderate
     - ``track_design_deg`` (62 deg) for the hold units and the steering switch, the
       row staying at 60 deg; the Miller capacitor on a 0.25 um grid.
     - The phase_margin row (61.1 deg at fast_hot for G, 60.4 for F); tests size-3.3a and
       integrator-4.9.

The rows that issue 15 (channel matching) had to cover, and its findings:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R13
     - A new layout leaves the wiring record of the old one standing: its digest is of
       the sizing record, which a layout change alone does not touch.
     - serious
     - The record also holds the SHA-256 digest of the layout scripts
       (``layout/th_pingpong.tcl`` and the kit's layout file), and ``make
       check-wiring`` fails when it is not theirs or is missing. Issue 15 changed the
       layout and ran ``make wiring KIT=sky130`` again (two rounds; the degeneration
       resistor went from 1.17 to 1.16 um), then once more for the new key (one round,
       the same figures).
     - ``make check-wiring`` in CI; ``tests/wiring.test`` (wiring-5.5, one changed byte
       of either layout script makes the record stale; 5.6, a record without the
       layout digest fails; 5.7, a garbled digest and a missing script fail).
   * - R14
     - ``offset_corners`` alone allows 1 LSB at every corner, and the samples run at tt
       only, so the plan's split of the offset (0.3 LSB systematic, 0.7 LSB random) was
       not checked.
     - serious
     - Project rows ``offset_systematic`` (0.3 LSB at every corner, no mismatch) and
       ``offset_random`` (0.7 LSB at 3 sigma over the 30 samples).
     - The offset bench and ``tests/decks.test`` (decks-1.1 to 1.5); Channel matching.
   * - R15
     - Break-before-make held only because the nfet gate moves last and the other
       channel's NOR waits on it; at fast_hot the pfet still conducts, so tt and
       slow_cold alone would not show a short.
     - serious
     - Each NOR takes the nfet gate of the other channel, the gate that moves last;
       ``trk_a_n`` and ``trk_b_n`` carry labels; the nonoverlap bench and row (at least
       100 ps at every corner after extraction). The drawn order (pfet gate first,
       nfet last) stays; the other order, compared on the schematic, takes most of
       the pedestal away at fast_hot but adds to it at tt and slow_cold, and its
       comparison after extraction is open (Channel matching, The order of the switch
       edges).
     - The ``nonoverlap`` row; ``tests/decks.test`` (decks-2.1 to 2.6).
   * - M1
     - After extraction channel A held 7.24 LSB over channel B at tt (sizing G): clock
       tracks and spines ran beside Gmf's internal nodes and the bias lines, and the
       clock nets' stubs ran beside the analog stubs of the switches.
     - serious
     - A clock track or spine never beside an analog one (spines three pitches
       apart), clock nets on the lowest tracks of each channel (Channel matching,
       Systematic offset after extraction; The floorplan).
     - The ``offset_systematic`` row (0.3 LSB at every corner); the clock table of
       ``bin/blest caps`` (``tests/parasitics.test``, parasitics-2.1 to 2.4).
   * - M2
     - 0.38 fF from two clock nets onto ``iref``, the gate of the pedestal sink, made
       1.0 LSB of offset at slow_cold.
     - serious
     - 4 um of empty row between the bias devices and the clock generator.
     - The ``offset_systematic`` row.
   * - M3
     - The switches of both channels stood in one order, so one channel's ``g`` track
       passed over the other's clock gate stub (0.18 fF, 0.36 LSB at fast_hot).
     - moderate
     - The switches of A left of the middle, those of B right of it and mirrored.
     - The ``offset_systematic`` row.
   * - M4
     - The random offset is 1.9 to 2.0 LSB sigma after extraction at tt (1.34 on the
       schematic): about 0.25 to 0.30 LSB per mV of threshold shift in the integrator's
       input pair and mirror, through the output conductance at ``iin``.
     - serious
     - Not fixed. The matching budget is built (issue 22) and predicts 1.78 LSB of
       sigma on the schematic, all of it the integrator's input offset through about
       4 kohm at ``iin``.
     - The ``offset`` and ``offset_random`` rows in ``signoff/pending``; the budget
       table of the sizing report.

The rows that issue 22 (summing node and matching budget) had to cover, and its
findings:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R16
     - At exactly 30 kohm the integrator term alone is 0.24 LSB of sigma (7.4 mV of
       offset difference at 0.033 LSB per mV), over the whole 0.7 LSB row at 3 sigma.
     - serious
     - The sizing report's matching budget prints both factors of the integrator term
       (0.251 LSB per mV and 7.09 mV on the present design) and what the term needs:
       106 kohm with these integrator devices, or about 12 times their gate area at
       30 kohm. The 30 kohm row stays as a floor.
     - The budget table (The summing node, The matching budget; ``tests/budget.test``);
       the ``summing_resistance`` row (2.9 to 4.3 kohm on the schematic, in
       ``signoff/pending``); the ``offset`` and ``offset_random`` rows.
   * - R21
     - The supply row kept 34 uA of margin at fast_hot, less than two 20 uA cascode
       bias legs.
     - minor
     - Legs of 5 uA. In the cascode copies of The summing node the legs and the new
       ``vrg`` reference took about 15 uA more than the drawn bias (1.99 mA of DC supply
       on the schematic at fast_hot).
     - Not built: the cascodes are not drawn. The supply_current row stays met on the
       drawn design.
   * - S1
     - With cascodes at ``iin``, fast_hot leaves 0.452 V under ``iin`` for the mirror and
       its cascode and 0.38 V between ``iin`` and the pair's source, because ``vrg``
       falls to 0.349 V there.
     - serious
     - A ``vrg`` that rises with temperature (a regular-threshold diode near its zero
       temperature coefficient, level-shifted by an nfet follower in weak inversion:
       0.565, 0.485, 0.676 V), devices at about 1 uA/um under ``iin``, and a pfet
       replica for the pfet cascode's gate. Probed on schematic copies only.
     - The summing node, Cascoding the summing node.
   * - S2
     - The cascodes that reach 40 to 98 kohm cost 7 to 10 degrees of track-loop phase
       margin on the schematic (56.4, 57.0 and 51.3 degrees against 63.8, 64.0 and
       61.4), and each hold unit that buys 2.4 degrees back costs about 8 % of bandwidth.
     - serious
     - Not fixed. Doubling the integrator's input tail buys 6.2 to 6.6 degrees. On
       cascoded copies with two to three times that tail and the Gmf tails at 325 to
       350 uA the track margin came back to 64 to 68 degrees at tt and slow_cold and
       59 to 62 at fast_hot, but the supply rose 30 to 65 uA over the drawn design's at
       fast_hot, where the row has 34 uA to spare. That is a new sizing of Gmf and the
       integrator together.
     - The summing node, Cascoding the summing node; the ``summing_resistance`` row.
   * - S3
     - The plan's offset budget set 0.6 LSB at 3 sigma aside for the steering switch's
       charge mismatch; its threshold mismatch through its channel charge gives 0.03 LSB
       of sigma.
     - minor
     - The budget computes it from the sizer's switch terms.
     - The budget table.
   * - S4
     - pfet_01v8_lvt's gate voltage follows less of a threshold shift in strong
       inversion than in moderate inversion, so a Pelgrom law with a positive current
       term cannot fit the kit's samples.
     - minor
     - The second square keeps its sign, and the law is read only within the measured
       span of gm/ID.
     - ``tests/mismatch.test`` (mismatch-1.5, 1.5a, 3.4, 3.5).

Found while building
--------------------

- ``pfet_01v8_lvt`` has a threshold of about 0.03 V at L = 0.35 um and 0.18 V at
  L = 0.5 um at fast_hot (0.34 V and 0.48 V at tt). A single stage with its output on
  the pair drain cannot stay saturated there, which is why the integrator's first stage
  ends on an nfet mirror at one Vgs and the gain comes from a second stage.
- A resistive divider for ``vrg`` (about 24 kohm Thevenin) was kicked by the Gmf pair's
  gate charge at every feedback swap and recovered in tens of nanoseconds, which gave
  2 to 8 LSB of settling error. A diode-connected nfet_01v8_lvt on a mirrored 20 uA
  replaced it.
- Sharing one diode between the follower sinks and the pedestal (``iref``) put a slow
  pole near 20 MHz into the loop through the sinks' gate-drain capacitance, which cost
  about 20 degrees at low frequency. The sinks have their own bias.
- A lead capacitor across the Gmf degeneration raised the small-signal margin by 5 to
  10 degrees but made full-scale steps limit-cycle, so it was not kept.
- The first extraction's settling loss and the loop's behaviour are in the integrator
  note (The integrator amplifier, in this folder).
- The five faults, the droop and logic_noise benches and the project's own checks
  stand in ``signoff/pending`` as ``blest:th-sky130-*`` rows, one each.
- The plan asks for cascoded bias mirrors. The block still has simple mirrors; the
  Gmf tails carry 7 % more current at fast_hot than at tt for that reason.
