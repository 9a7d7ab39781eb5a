Channel matching
================

The two channels of the ping-pong track-and-hold take turns at ``out``, so any
difference between their held values at one input is an error at half the clock rate.
The plan splits the offset in two: a systematic part, the same in every part, which the
layout sets, and a random part from device mismatch.

The offset bench
----------------

``bin/blest decks sky130`` writes ``benches/sky130/offset.sp``. The input sits at
128 uA with the clock running for three periods. ``out`` follows the holding channel
(A while the clock is low, B while it is high) and is read 2 ns before the end of each
hold phase after the first period: B at 73 and 123 ns, A at 98 and 148 ns.
``offset_lsb`` is the mean of A's two readings less the mean of B's, over one LSB, and
``offset_abs_lsb`` its magnitude. One LSB is the slope of ``vh_b`` over 16 uA around
mid scale, from a DC sweep of the input with the clock low, where channel B tracks
(0.72 mV at tt after extraction).

Four rows read it: ``offset`` (the specification's, 1 LSB at 3 sigma over 30
fixed-seed mismatch samples at tt) and ``offset_corners`` (1 LSB at every corner
without mismatch), and the project's two rows that carry the plan's split,
``offset_systematic`` (0.3 LSB at every corner) and ``offset_random`` (0.7 LSB at
3 sigma over the 30 samples).

``tests/decks.test`` runs the deck on ideal stand-ins (cases decks-1.1 to 1.5): A held
2.1 mV over B with a 0.7 mV LSB reads +3.000 LSB, A under B -3.000 LSB with the same
magnitude, equal channels 0.000, and a block without ``vh_b`` prints no figure, so its
run fails.

Systematic offset after extraction
----------------------------------

On the layout of sizing G (commit dd75cad) channel A held 7.24 LSB over channel B at
tt after RC extraction (``signoff sim signoff/th-sky130.toml offset --corner tt
--samples 0``). On the schematic the same deck reads 0.19 LSB. The layout was changed
one step at a time, each step measured with the same command on the working tree of
issue 15, all three corners where the table gives three figures:

.. list-table::
   :header-rows: 1

   * - layout
     - offset_lsb (tt / slow_cold / fast_hot)
   * - sizing G as committed in dd75cad
     - 7.24 at tt
   * - a clock track never beside an analog track (before: only beside ``iin``, ``g``
       and ``vh``)
     - 4.59 / 4.30 / 4.89
   * - and a clock spine at least three spine pitches (2.7 um) from an analog one
     - 2.28 at tt
   * - and the clock nets take the lowest tracks of each channel, so their stubs are short
     - 0.51 / 0.94 at tt and slow_cold
   * - and 4 um of empty row between the bias devices and the clock generator
     - -0.01 / 0.06 / 0.42
   * - and the switches of A left of the middle, those of B right of it and mirrored,
       the two steering switches facing each other on ``iin``
     - -0.10 / 0.04 / 0.28
   * - the same layout after ``make wiring KIT=sky130`` (the degeneration resistor from
       1.17 to 1.16 um), in a sign-off run
     - -0.13 / 0.02 / 0.24
   * - and the generator's inverters alternating between the channels (A's first
       inverter, B's first, A's second, B's second), so that neither channel's gate
       lines stand nearer the bias devices
     - -0.17 / -0.05 / 0.04
   * - the same layout after ``make wiring KIT=sky130`` (one round, the sizing
       unchanged), in the sign-off run named below
     - -0.14 / -0.04 / 0.08

Each step came from grounding one group of clock couplings at a time in a copy of the
extracted netlist (ngspice on the offset deck, one thread a run):

- On the layout of dd75cad the clock couplings to ``ga`` and ``gb`` made about 2.7 LSB
  at tt and those to Gmf's internal nodes and the bias lines about 2.5 LSB; with every
  clock coupling grounded the offset was -0.56 LSB. The pfet gate line of A had 3.85 fF
  to Gmf's mirror diode and the one of B 3.87 fF to Gmf's source ``s2``, both from
  tracks and spines side by side.
- With the clock nets on the lowest tracks, at slow_cold, the couplings to ``iref``
  alone made 1.0 LSB: 0.19 fF from ``trk_a_n`` and 0.19 fF from the generator's
  ``clk_n`` onto the gate of the pedestal sink, whose neighbour in the row was the
  clock inverter. A kick on ``iref`` moves the 128 uA pedestal current through the
  still-closed steering switch. Grounding those 0.38 fF moved the offset from 0.94 to
  -0.07 LSB.
- With the space in the rows, at fast_hot, the couplings to ``ga`` and ``gb`` made
  0.36 LSB: ``gb``'s track passed over the gate stub of A's steering switch, which
  stood left of B's (0.18 fF from ``trk_a`` to ``gb``, none from ``trk_b`` to ``ga``).
  The mirrored order removes that.

Before the last step, CI's clean clone of commit 68b063c (the same layout, extracted
again) read 0.107, 0.036 and 0.271 LSB in magnitude: the fast_hot figure moved from
0.245 to 0.271 LSB between two extractions of one layout, 10 % under the 0.3 LSB row,
which is why the inverters were reordered; the worst corner now reads 0.14 LSB. The
couplings that are left (the pfet gate line of A to Gmf's internal nodes, 0.18 to
0.45 fF against none from B's, and to ``vrg`` and ``vbp``, in the clock table of The
floorplan) are the next to even out.

``bin/blest caps`` prints the clock table of any extracted netlist (The floorplan,
Clock couplings, keeps the table of the signed-off layout).

Random offset
-------------

The 30 fixed-seed mismatch samples at tt give a sigma of 1.34 LSB on the schematic
(``signoff sim signoff/th-sky130.toml offset --schematic --corner tt``, mean 0.19 LSB,
3 sigma about the mean 4.90 LSB) and about 1.87 LSB after RC extraction (the sign-off
run named below: -6.21 to 6.05 LSB at 3 sigma about a mean of -0.08 LSB, a sigma of
2.04 LSB; the layout before the last step gave -5.55 to 5.65).
Against 0.7 LSB at 3 sigma that is eight to nine times too much, and ``offset`` and
``offset_random`` stand in ``signoff/pending``.

Which devices set it was found by moving the gate of one device of channel A by 5 mV
(a DC source in series, in a copy of the schematic netlist in which channel A has its
own copies of the integrator and switch cells; the offset deck at tt, ngspice, one
thread a run; the other devices within 0.02 LSB per mV):

.. list-table::
   :header-rows: 1

   * - device of channel A
     - offset per mV of gate shift
   * - integrator mirror, output side (``mirror2``, nfet_01v8_lvt 10/0.5)
     - +0.299 LSB
   * - integrator mirror, diode side (``mirror1``)
     - -0.283 LSB
   * - integrator pair, ``g`` side (``pair1``, pfet_01v8_lvt 40/0.5)
     - -0.248 LSB
   * - integrator pair, ``vri`` side (``pair2``)
     - +0.248 LSB
   * - second-stage driver (``drive``)
     - -0.016 LSB
   * - every other device, the steering switch included
     - 0.007 LSB or less

All four are the integrator's input offset. A channel tracks with its ``g`` at ``vri``
plus that offset, so ``iin`` sits a few millivolts apart in the two channels' track
phases, and the Gmf output and the pedestal sink, which both end on ``iin``, deliver a
current that differs by the offset over their output resistance: 0.25 to 0.30 LSB
(0.25 to 0.30 uA) per mV means about 4 kohm at ``iin``. The switch charge is not it. Two ways are open, neither built in this issue: a higher
output resistance at ``iin`` (a cascoded Gmf output and pedestal sink), which lowers
every sensitivity above at once, or larger integrator input devices, which would need
about 75 times the area for the 0.7 LSB (sigma nearly nine times smaller). The issue's matching budget in the sizer
(Pelgrom coefficients fitted from the kit's mismatch model, these sensitivities and a
predicted sigma against the 30 samples) is not built; ``signoff/pending`` holds it under
``blest:th-sky130-matching_budget``.

The break-before-make of the switches
-------------------------------------

``benches/sky130/nonoverlap.sp`` runs one clock period and a little more. At each clock
edge it takes the time at which the channel going to hold has turned both switch
gates off (its nfet gate ``trk_a`` falling and its pfet gate ``trk_a_n`` rising through
half the supply, whichever is later) and the time at which the other channel has
turned its first gate on (its nfet gate rising or its pfet gate falling, whichever is
earlier). The gap between them, from A to B at the falling edge and from B to A at the
rising one, is printed, and ``nonoverlap_ps`` is the lesser; the project row
``nonoverlap`` asks for at least 100 ps at every corner. ``trk_a_n`` and ``trk_b_n``
carry labels in the layout for it. ``tests/decks.test`` (decks-2.1 to 2.6) checks the
arithmetic on ideal gate edges: the lesser gap in both orders, an overlap read as a
negative gap, a late pfet gate and an early nfet gate each setting the time, and a gate
that never moves leaving no figure.

After extraction the gaps are 602.2 and 565.4 ps at tt, 915.6 and 862.3 ps at
slow_cold and 446.8 and 421.0 ps at fast_hot (A to B, then B to A), so ``nonoverlap``
reads 565.4, 862.3 and 421.0 ps. A 100 ps maximum step moves the gaps by under 7 ps
against 20 ps on the extracted netlist at tt, for a third of the run time.

The order of the switch edges
-----------------------------

The generator makes each channel's pfet gate line one inverter before its nfet gate
line (``trk_a_n`` from the NOR output through one inverter, ``trk_a`` through two), so
at the hold edge the pfet gate moves first and the nfet opens last, about 0.47 ns
later. Each NOR takes the other channel's nfet gate, the gate that moves last, so a
channel turns on only after the other's last gate has turned off; the nonoverlap row
checks it after extraction at all three corners, fast_hot included, where the pfet
still conducts.

That order stays for now. With it the sampling instant is the nfet's edge at every
corner; the pfet, which conducts only at fast_hot (0.14 V of overdrive against
-0.04 V at tt), has turned off before, and the hold-switch note (Pedestal in the block)
found that what it couples onto the summing node then flows through the still-conducting
nfet. The other order was tried on the schematic: a copy of the netlist whose
generator drives each nfet gate through two inverters from its NOR and the pfet gate
through a third, with each NOR fed back through one more inverter from the other
channel's pfet gate, now the gate that moves last (``signoff sim
signoff/th-sky130.toml BENCH --schematic --samples 0`` for the pedestal, offset and
nonoverlap benches, in a scratch copy of the working tree of issue 15 and in the tree
itself):

.. list-table::
   :header-rows: 1

   * - schematic, tt / slow_cold / fast_hot
     - pfet gate first (drawn)
     - nfet gate first
   * - pedestal_lsb
     - 1.48 / 1.88 / 2.31
     - 1.93 / 2.02 / 0.50
   * - pedestal_spread_lsb
     - 0.08 / 0.31 / 0.42
     - 0.08 / 0.10 / 0.23
   * - offset_lsb
     - 0.19 / -0.01 / -0.20
     - -0.09 / 0.11 / 0.14
   * - nonoverlap_ps
     - 169 / 257 / 137
     - 263 / 400 / 216

Opening the nfet first takes most of the pedestal away at fast_hot, where the pfet
conducts and its own edge then samples, and evens the spread, but adds 0.1 to 0.5 LSB
at tt and slow_cold, where the pfet's overlap charge then lands on the floating ``g``.
After extraction the drawn order gives 0.61, 0.53 and 3.30 LSB, so the other order
may well be the better one there; it needs two more inverters a channel in the
generator and a new layout, and was not drawn or extracted in this issue. That
comparison after extraction is open.

Runs
----

- Offset steps: ``signoff sim signoff/th-sky130.toml offset --samples 0`` (or with
  ``--corner tt``) on the working tree of issue 15 after ``make layout KIT=sky130``
  for each layout step; the grounding probes on copies of those runs' extracted
  netlists.
- Sensitivities: the offset deck of ``signoff sim signoff/th-sky130.toml offset
  --schematic --corner tt --samples 0`` on copies of the schematic netlist of the same
  working tree.
- Signed-off figures: ``make wiring KIT=sky130`` (two rounds) and then ``signoff run
  signoff/th-sky130.toml`` on the working tree of issue 15 (8 cores), twice: the
  figures above are the second run's, with the supply bench at three periods and the
  nonoverlap bench at a 100 ps step; the first run differed in those two benches only.
  ``make wiring KIT=sky130`` ran once more after that for the record's new layout
  digest (one round; the sizing, the netlist and the layout stayed as they were), and
  once more after the inverters were reordered (one round, the sizing unchanged), and
  the figures of this note are from ``signoff run signoff/th-sky130.toml`` on that last
  working tree (6 cores, beside CI on two others).
  CI's clean clone of the commit that carries this note gives the figures of the
  closing note of issue 15.
