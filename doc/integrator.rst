The integrator amplifier
========================

Each channel of the track-and-hold integrates the error current on its hold
capacitor C, which runs from the follower output ``vh`` back to the input ``g``. The
amplifier around C is a two-stage Miller amplifier with a source-follower output.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - stage
     - devices (per channel)
     - bias and role
   * - input
     - pfet_01v8_lvt pair 40/0.5, ``g`` against ``vri``; pfet_01v8_lvt tail 25/1
       (5 fingers)
     - 62.5 uA from ``vbp``; ``vri`` sets the virtual ground where the nfet steering
       switch has 0.25 V of overdrive
   * - first-stage load
     - nfet_01v8_lvt mirror 10/0.5, diode ``d`` on the ``g`` side, output ``o1``
     - ``o1`` sits one nfet Vgs above ground
   * - second stage
     - nfet_01v8_lvt 32/0.5 on ``o1``, pfet_01v8_lvt 40/1 current source, output ``o2``
     - 100 uA at the mirror's current density, so ``o1`` equals ``d`` at balance
   * - output
     - nfet_01v8_lvt follower 40/0.15; nfet_01v8 sink 140/1 on its own diode (5/1 on a
       10 uA leg)
     - 280 uA, above the 256 uA that a full-scale step drives through C
   * - boost
     - nfet_01v8 20/0.5 from ``vh`` to ground, gate on ``o1``
     - 6 to 11 uA at rest; several hundred uA when a large step raises ``o1``
   * - compensation
     - MIM Miller capacitor 10.25 x 10.25 um from ``vh`` through a 1.5 um
       res_high_po_1p41 nulling resistor (562 to 688 ohm) to ``o1``
       (0.19 to 0.25 pF)
     - gm1/Cc of 284 to 306 MHz; sized by the sizer for the hold loop's phase and
       gain margins
   * - hold
     - 12 MIM units of 10 x 10 um from ``vh`` to ``g`` (2.16 to 2.81 pF)
     - sized by the sizer for the track-loop margin, see below

This is sizing G of issue 14 (The gain margin in the simulated loop, below); the
figures are those of the sizing report that ``bin/blest size sky130 th`` writes at
commit dd75cad.

``g`` up lowers the current of the ``g``-side pair device, the mirror output ``o1``
rises, the second stage pulls ``o2`` down and ``vh`` follows. The integrator inverts,
as the track loop needs.

Why the stack fits
------------------

pfet_01v8_lvt has a threshold of 0.72 to 0.75 V at slow_cold and 0.03 to 0.24 V at
fast_hot. A single gain stage whose output sits on the pair's drain must keep that
drain within one threshold of the gate, which the first cut could not do at fast_hot
(gain 3 to 8). Here the pair drains sit on nfet diodes, one Vgs above ground, and the
node that swings with ``vh`` is ``o2``, driven by an nfet and a pfet current source
that each need only their saturation voltage.

The figures are from the sizing report (``bin/blest size sky130 th`` at the commit
named in Runs, below):

.. list-table::
   :header-rows: 1

   * - corner
     - vdd
     - ``g``
     - ``o1``
     - ``o2`` at mid scale
     - tail Vsd
     - load Vsd
   * - slow_cold
     - 1.62 V
     - 0.584 V
     - 0.691 V
     - 1.290 V
     - 0.246 V
     - 0.330 V
   * - fast_hot
     - 1.98 V
     - 0.444 V
     - 0.576 V
     - 0.866 V
     - 1.053 V
     - 1.114 V

At slow_cold the pair source is 1.37 V, which leaves 0.25 V for the tail, and the
top of ``o2`` is set by the follower (0.76 V of Vgs at 280 uA and 0.5 V of source
voltage) against the load's 0.33 V. There is no room for a cascode there, which is why
the gain comes from a second stage. At fast_hot the pair drain (0.58 V) is within the
pfet threshold magnitude plus Vds,sat of the gate, and the sink keeps its saturation
down to ``vh`` near 0.1 V because it runs at 2 uA/um.

The window's lower edge at fast_hot is no longer the sink but the Gmf pair. The
device that carries the most current has its drain on the Gmf mirror diode (0.54 V)
and its source one Vsg (0.41 V) over ``fb``, so below about 0.24 V the pair turns
off, the track loop rails and ``vh`` falls to 16 mV (seen on the extracted netlist at
256 uA before this edge was added). The sizer now keeps that edge and chooses the
width of the ``vrg`` diode that gives the widest narrowest window.

Sizing step and loop model
--------------------------

``blest::size::integrator`` sets the second-stage, load and sink widths from the
mirror ratios, and ``blest::size::amplifier`` takes gm/ID, gds/ID, Vth and the gate
capacitance from the swept tables at each corner and at the bottom, middle and top of
the swing. The DC gain is A1 A2 Af, with the follower's body effect from the slope of
Vth against Vsb.

The loops are solved by nodal analysis (``o1``, ``o2``, ``vh`` and, in track, ``g``)
over 1 MHz to 20 GHz. The hold loop is broken at the pair gate with ``g`` floating;
the track loop at the Gmf gate, with the summing-node capacitance ahead of the
steering switch. Gmf itself is taken as flat with frequency. Each node carries the
gate capacitance from the tables, 0.8 fF per um of drain width, and the wiring that
the last extraction found on it (the spec's ``wiring_pf``: 0.15 pF on the summing
node, 0.19 on ``g``, 0.32 on ``vh``, 0.09 on ``o1`` and 0.05 on ``o2``).

The sizer starts from the hold units that equation (3) gives for the 125 MHz design
bandwidth. The Miller capacitor grows from 8 um square in 0.5 um steps until the hold
loop keeps 45 degrees at every corner; then hold units are added while the track
margin is under 60 degrees at any corner, and the two steps repeat until neither
changes. The sizing stops when the integrator gain is under 40 dB or no Miller
capacitor up to 30 um keeps the hold margin. The report prints the track bandwidth of
the loop model twice: without the wiring (``sch_MHz``, for the schematic) and with it
(``rc_MHz``).

The report also prints the amplifier's own poles at mid scale: ``g`` to ``vh`` with
``g`` held, so that C loads ``vh`` to ground and Cc stays in its Miller place. They are
the roots of det(G + sC) over ``o1``, ``o2`` and ``vh``. From the sizing report at the
commit named in Runs:

.. list-table::
   :header-rows: 1

   * - corner
     - dominant pole
     - gm1 / (2 pi Cc) over the mid-scale gain
     - complex pair
     - its Q
   * - tt
     - 0.741 MHz
     - 0.806 MHz
     - 425 MHz
     - 1.24
   * - slow_cold
     - 0.93 MHz
     - 1.01 MHz
     - 477 MHz
     - 1.28
   * - fast_hot
     - 1.06 MHz
     - 1.17 MHz
     - 370 MHz
     - 1.16

The node capacitances include the wiring allowances. The dominant pole is the hand
figure within 10 %, and ``tests/integrator.test`` checks that at every corner (15 %)
and checks the root finder against ngspice's pole-zero analysis of the same
small-signal circuit. The complex pair has a Q above 1 at every corner, a resonance
of the amplifier's own loop between 370 and 477 MHz.

Prediction against the schematic
--------------------------------

Schematic figures from ``signoff sim signoff/th-sky130.toml ac --schematic`` and
``... loop --schematic`` at each corner, on the netlist of the commit named in Runs;
predictions from the sizing report of the same commit (``sch_MHz``, and the loop model
without wiring for the crossover and margin). Gmf measured is 1 uA over the step
bench's ``lsb_mv`` on the schematic.

.. list-table::
   :header-rows: 1

   * - corner
     - bandwidth predicted
     - ac bench
     - error
     - crossover predicted
     - loop bench
     - margin predicted
     - loop bench
     - Gmf predicted
     - Gmf measured
   * - tt
     - 161.3 MHz
     - 151.8 MHz
     - +6.3 %
     - 101.0 MHz
     - 89.1 MHz
     - 69.4 deg
     - 68.4 deg
     - 1.477 mS
     - 1.395 mS
   * - slow_cold
     - 135.8 MHz
     - 130.2 MHz
     - +4.3 %
     - 88.8 MHz
     - 80.2 MHz
     - 71.4 deg
     - 68.6 deg
     - 1.470 mS
     - 1.425 mS
   * - fast_hot
     - 191.4 MHz
     - 160.6 MHz
     - +19.2 %
     - 110.9 MHz
     - 93.3 MHz
     - 65.6 deg
     - 65.7 deg
     - 1.427 mS
     - 1.235 mS

The bandwidth is within 15 % at tt and slow_cold and misses at fast_hot. The miss
follows the Gmf prediction, which is 16 % high at fast_hot, where the Gmf pair runs
near triode. The miss stands in ``signoff/pending`` under ``blest:th-sky130-predict``.
The predicted crossover is 11 to 19 % high for the same reason; the margins agree
within 3 degrees.

The bandwidth is 1.4 to 1.6 times Gmf / 2 pi C (99.4, 87.4 and 109.2 MHz): the hold
loop peaks the closed track response near its own crossover, so the -3 dB point lies
beyond the track crossover. Equation (3) still fixes C, and the loop model gives the
figure that the ac bench measures.

The phase margin was checked once by a second method at tt on the schematic: a 4 uA
step at mid scale with the clock static overshoots its final value by 0.65 %, which the
second-order relation turns into 71.8 degrees, against 68.4 degrees from the loop
bench (worst of both channels and three inputs) at the same corner
(``tests/cases/loop/overshoot.sp`` with its includes pointed at the folder of
``signoff sim signoff/th-sky130.toml loop --schematic --corner tt``). The relation reads
high because the loop has poles above crossover beyond the second, and ``vh`` first
moves 0.4 mV the wrong way (against a 2.8 mV step) through C before it answers.

After extraction
----------------

``signoff run signoff/th-sky130.toml`` with ``parasitics = "rc"`` at the commit named in
Runs, on 2 cores:

.. list-table::
   :header-rows: 1

   * - corner
     - bandwidth
     - settling
     - supply current
     - integrator gain
     - phase margin
   * - tt
     - 363.3 MHz
     - 212.9 LSB
     - 1.694 mA
     - 56.1 dB
     - 66.1 deg
   * - slow_cold
     - 134.2 MHz
     - 150.7 LSB
     - 1.538 mA
     - 43.6 dB
     - 65.3 deg
   * - fast_hot
     - 316.0 MHz
     - 7.49 LSB
     - 1.840 mA
     - 53.0 dB
     - 62.4 deg
   * - limit
     - at least 110
     - at most 0.5
     - at most 2
     - at least 40
     - at least 60

Bandwidth, supply current, integrator gain and the track-loop margin are met;
settling is not, and stands in ``signoff/pending`` with these figures. The extracted ac
response has no peak above its low-frequency value at slow_cold and peaks by 0.2 dB at
tt and 0.7 dB at fast_hot, but it falls slowly: 0.85 at 100 MHz and 0.75 at 200 MHz at
tt, so its -3 dB point (363 MHz) is far past the track crossover. With the wiring of
the last extraction the loop model gives 194.0, 152.9 and 469.1 MHz (``rc_MHz``); it
does not follow the extracted figure, which is set by the shape of that slow fall.

Settling after extraction
-------------------------

The first cut lost its settling to ringing: its loop bench on the extracted netlist gave
48.8, 53.9 and 55.3 degrees at tt, slow_cold and fast_hot and an integrator gain of
-7.6 to 5.3 dB, so the loop was not an integrator. The new integrator has 43.6 to
56.1 dB and 62.4 to 66.1 degrees after extraction, yet the full-scale step still
fails. It fails worst when ``vh`` falls (input 0 to 256 uA: 213 and 64.3 LSB on the
two channels at tt, 118 and 151 at slow_cold, 7.49 and 4.63 at fast_hot); the other
direction is 0.15 to 2.46 LSB off (0.71 and 0.44 at tt).

The cause, read from channel A at tt on the extracted netlist (signoff's step deck
reduced to one block with ``wrdata`` of ``vh_a``, ``ga``, ``o1`` and ``o2``):

1. The step charges ``g`` through C before the integrator answers. On the schematic
   ``g`` rises 45 mV and ``o1`` 25 mV; after extraction the integrator answers about
   0.35 ns later, ``g`` rises 100 mV and ``o1`` 80 mV.
2. The second stage then pulls ``o2`` from 1.21 V down to 0.21 V, far below
   ``vh`` + Vth, so the follower turns off and the Miller loop through it opens.
   ``vh`` falls on the sink and boost currents alone.
3. Full scale sits only about 0.1 V above the level where the Gmf pair turns off (the
   window's lower edge). ``vh`` falls past it to 0.02 V, the track loop opens, and
   ``vh`` swings between -0.04 and 0.79 V for the rest of the track phase. The held
   value is 0.147 V against 0.328 V settled, and ``vh`` rings around 0.15 V with a
   period of about 3 ns through the hold phase.

Smaller steps on the same netlist settle: 0 to 128 uA undershoots by 14 mV and 0 to
160 uA by 31 mV (13 and 23 % of the step), and both are within 0.5 LSB at the hold
edge; 0 to 200 uA already fails. The small-signal loop is stable; the failure is the
large-signal path of items 2 and 3, entered because the extracted loop is less damped
than the schematic's.

Where the extra delay comes from was found by removing parasitics from the C-only
extraction of the same layout (channel A, tt, ``vh`` lowest and at the hold edge, where
it settles at 0.343 V):

.. list-table::
   :header-rows: 1

   * - netlist
     - lowest ``vh``
     - ``vh`` at the hold edge
   * - schematic
     - 0.346 V
     - 0.348 V
   * - C-only extraction, as extracted
     - -0.073 V
     - 0.081 V
   * - without the coupling capacitors (grounded ones kept)
     - 0.128 V
     - 0.291 V
   * - without any capacitor on ``vh_a``
     - 0.256 V
     - 0.343 V
   * - without any capacitor on ``ga``
     - 0.073 V
     - 0.276 V
   * - without any wiring capacitor
     - 0.268 V
     - 0.343 V
   * - without wiring capacitors and junction areas
     - 0.302 V
     - 0.343 V

Wire resistance is not the cause (the C-only extraction fails as badly, 268 LSB at tt).
The capacitance on ``vh`` matters most: about 0.38 pF of wiring (86 fF to ``vss``,
70 fF to the other channel's ``vh``, 113 fF to ``g``) and the junctions of the 28 sink
fingers, 8 follower fingers and the switches. The schematic netlist gives no junction
areas, so its devices have none, and the schematic settles where the layout cannot.

Attempts, each a whole RC sign-off run:

.. list-table::
   :header-rows: 1

   * - sizing
     - settling (tt, slow_cold, fast_hot)
     - what else moved
   * - 9 hold units, Cc 10 um, model without wiring
     - up to 236 LSB
     - bandwidth 322 to 368 MHz, phase margin 55.8 to 60.4 deg (misses at fast_hot)
   * - 13 hold units, Cc 12 um
     - 1.5 to 111 LSB
     - bandwidth 101.3 MHz at slow_cold, under the 110 MHz limit
   * - 11 hold units, Cc 10.5 um, model with the wiring (this design)
     - 212.9, 150.7, 7.49 LSB
     - all other rows met

On an earlier sizing, halving or removing the boost device did not stop the
oscillation, and 1 ns input edges instead of 0.1 ns still left 6.5 LSB.

Two more findings point at the fix. The extracted LSB is 0.852, 0.830 and 1.034 mV at
tt, slow_cold and fast_hot against 0.717, 0.702 and 0.810 mV on the schematic: Gmf is
16 to 22 % low after RC extraction, so full scale reaches further down towards the
Gmf pair's turn-off. A nodal solve of the extracted resistor network of ``gmf.s1`` and
``gmf.s2`` gives 90.5 and 82.1 ohm from the degeneration resistor's terminals to the
pair sources, 65 ohm of it in the resistor's contact head, so the degeneration is
about 819 ohm after extraction against 646 ohm drawn. And the follower needs more
current to answer the step. Probes on the RC netlist (signoff's step deck with the
two rising-and-falling blocks, error of channel A's held value at 98 ns against the
next held value; devices were added by repeating extracted device lines, without
wiring of their own):

.. list-table::
   :header-rows: 1

   * - change to the extracted netlist
     - tt
     - slow_cold
     - fast_hot
   * - none (the sign-off figures)
     - 212.9 LSB
     - 118 LSB
     - 7.49 LSB
   * - wire resistance of ``gmf.s1`` and ``gmf.s2`` cut to 1 %
     - 242 LSB
     - 230 LSB
     - 7.60 LSB
   * - wire resistance cut, and the second stage doubled (80 uA)
     - 61.5 LSB
     - 135 LSB
     - 1.15 LSB
   * - wire resistance cut, and the follower sink 1.25 times (350 uA)
     - 6.98 LSB
     - 15.4 LSB
     - 1.09 LSB
   * - all three
     - 1.06 LSB
     - 0.94 LSB
     - 1.24 LSB

With all three, ``vh`` no longer falls past the Gmf pair's turn-off (lowest 0.304 V at
tt), but the held value is still about 1 LSB off at every corner (the falling
direction 0.58 to 1.11 LSB), and the extra 220 uA would take the extracted supply
current at fast_hot to about 2.06 mA, over the 2 mA limit. That last LSB is no longer
the tracking channel's settling. At tt, ``vh_a`` at the hold edge (75 ns) is within
0.06 mV (0.08 LSB) of its value at the next hold edge; the error enters in the hold
phase, while channel B of the same block acquires its own full-scale step. ``vh_a``
then moves by up to 9 mV and comes back to within 0.7 mV of the later held value, 15 ns
into the hold phase, and stays there. A 12 um Miller capacitor changed the figures by
less than 0.2 LSB and 13 hold units by less than 0.15 LSB; the extracted ``vh_a`` to
``vh_b`` (70 fF) and ``ga`` to ``gb`` (34 fF) couplings are the first suspects. What is left to try,
in a later issue: the sizer shortening the degeneration resistor by the wiring that
the last extraction found, as it already counts wiring capacitance; junction areas in
the schematic netlist so that the schematic shows the failure; more room between full scale and the Gmf pair's turn-off; less
capacitance on ``vh`` (the sink is 28 fingers at L = 1 um, and the two channels' ``vh``
wires run side by side); an output stage that can sink without turning the follower
off.

With the compact floorplan
--------------------------

The floorplan of The floorplan (commit 880cc98) takes 56 fF off each ``vh``, 24 to 32 fF
off each ``g`` and most of the coupling between the channels. The steering switch of
The hold switch changed at the same time. ``signoff run signoff/th-sky130.toml`` at
880cc98 on 2 cores:

.. list-table::
   :header-rows: 1

   * - corner
     - bandwidth
     - settling
     - supply current
     - integrator gain
     - phase margin
   * - tt
     - 156.0 MHz
     - 50.8 LSB
     - 1.793 mA
     - 55.8 dB
     - 67.2 deg
   * - slow_cold
     - 127.0 MHz
     - 1.75 LSB
     - 1.634 mA
     - 42.5 dB
     - 65.4 deg
   * - fast_hot
     - 186.2 MHz
     - 4.63 LSB
     - 1.934 mA
     - 53.9 dB
     - 64.3 deg

The extracted bandwidth is now close to the schematic's, because the slow fall of the
old response is gone. Settling is 30 to 90 times better at tt and slow_cold but still
misses. An earlier run of the same floorplan before the last two routing changes
(commit dda816d) gave 16.7, 1.54 and 4.93 LSB, so the figure at tt moves with small
routing changes. The worst case is again the 0 to 256 uA step, where ``vh`` keeps
swinging by about 0.13 V with a period near 3 ns through the whole track phase.

That period is the integrator's own loop. We broke the hold loop of channel A at the
pair gate (``blest::loop::cut`` on ``ga``, clock low, 128 uA, 1 Gohm across each hold
capacitor) and read its margin at tt:

.. list-table::
   :header-rows: 1

   * - netlist
     - crossover
     - margin
   * - schematic (gate of the pair moved behind a series source)
     - 363 MHz
     - 67.1 deg
   * - sizer's model with the wiring allowances
     - 347 MHz
     - 51.9 deg
   * - RC extraction of 880cc98's layout
     - 314 MHz
     - 35.6 deg
   * - the same with the wire resistance of ``vh_a`` shorted
     - 313 MHz
     - 39.7 deg

The node totals of the extraction are close to the allowances (``o1`` 72 fF, ``o2`` 42
fF, ``vh`` 321 fF), so the model loses the margin elsewhere, in how that capacitance is
spread and coupled and in the ``vh`` wire resistance (4 deg). With 36 deg the loop rings
at 314 MHz, and the full-scale step, which drives the follower and the Gmf pair out of
their linear range, keeps it going.

One more attempt was signed off: the sizing spec's hold margin raised from 45 to 60 deg
(Cc 12 um, 13 hold units, commit 880cc98 with that one change, in a scratch copy).
Settling fell to 0.64, 1.15 and 2.03 LSB, but the bandwidth row broke (114.7, 97.4 and
120.5 MHz) and the area grew to 30291 um2, so it was not kept. A larger Cc with the
same hold units needs more track-loop margin from elsewhere, which is the next thing
to look at.

The hold loop after extraction
------------------------------

Issue 14 found the extracted hold loop (the integrator closed on its own hold capacitor,
broken at the pair gate) 32 deg short of the schematic at tt, and split the loss by
adding parasitics to a schematic copy: junctions 5.1 deg, wiring on ``vh``, ``g``,
``o1`` and ``o2`` with couplings kept as couplings 16.9 deg, wiring on the mirror diode
``d`` and the tail node ``s`` 6.5 deg, and the wire resistance of ``vh`` 4.6 deg. What was
built for each part:

- Junctions: every MOS card of the netlist carries ``ad``, ``as``, ``pd`` and ``ps``
  from the strips that the kit's generator draws for the pieces of the layout
  (``blest::floorplan::junctions``). Per signal net they equal Magic's extraction.
- Wiring: ``make wiring KIT=sky130`` writes ``design/sky130/th_pingpong.wiring.tcl``
  from the RC extraction: totals, couplings between named nets (``d`` and ``s`` among
  them), the ``vh`` resistance from the follower to the hold plates, the Miller
  capacitor, the switch taps and the sink, the ``g`` resistance from the hold plates to
  the pair, and the degeneration resistor's ends to the pair sources.
- Loop model: a nodal network of one integrator (``blest/model.tcl``, solved by
  ``blest/network.tcl``) with the gate capacitances and junctions from the tables, the
  recorded wiring and the ``vh`` resistance, broken at the pair gate by double
  injection as the bench is. ``tests/network.test`` checks the solver and the double
  injection against ngspice on the same loop.
- Compensation: a res_high_po_1p41 nulling resistor in series with Cc; the sizer
  chooses its length, the split of the integrator current (``integrator_ua``, 140 uA
  for sizings A to D, 165 uA for E and F) between the input tail and the second stage,
  and Cc, then simulates the hold bench on the schematic with the wiring record as
  lumped elements and sizes again until that simulation keeps the design margin
  (``hold_design_deg``, 64 deg for A to D, 61 deg for F) at every corner.
- The hold-loop bench (``bin/blest hold sky130``, row ``hold_margin``) with the held
  level set at the bottom, middle and top of the range (review R12).

Sizer against the bench
~~~~~~~~~~~~~~~~~~~~~~~

The sizer's hold margin is the simulated one of its report (the hold bench on the wired
schematic); the loop model alone is printed beside it. Against the hold bench on the
extracted netlist of the same sizing (``signoff run signoff/th-sky130.toml``, the runs
named below):

.. list-table::
   :header-rows: 1

   * - sizing
     - corner
     - sizer (simulated)
     - loop model
     - extracted bench
   * - A
     - tt / slow_cold / fast_hot
     - 74.0 / 82.1 / 64.1 deg
     - 78.4 / 82.3 / 71.7 deg
     - 73.9 / 82.3 / 64.7 deg
   * - B
     - tt / slow_cold / fast_hot
     - 71.5 / 76.3 / 65.5 deg
     - 75.1 / 78.8 / 71.4 deg
     - 72.3 / 77.1 / 66.0 deg
   * - C
     - tt / slow_cold / fast_hot
     - 77.2 / 84.0 / 68.4 deg
     - 80.5 / 87.0 / 74.4 deg
     - 77.8 / 84.5 / 68.9 deg
   * - D
     - tt / slow_cold / fast_hot
     - 75.2 / 82.7 / 65.9 deg
     - 79.8 / 86.4 / 73.1 deg
     - 75.0 / 82.7 / 65.8 deg
   * - F
     - tt / slow_cold / fast_hot
     - 69.8 / 77.1 / 61.5 deg
     - 73.4 / 79.5 / 68.1 deg
     - 69.8 / 77.3 / 61.7 deg
   * - G, layout of issue 14
     - tt / slow_cold / fast_hot
     - 69.1 / 75.2 / 61.4 deg
     - 73.1 / 78.1 / 68.1 deg
     - 69.5 / 75.7 / 61.9 deg
   * - G, layout of issue 15 (committed)
     - tt / slow_cold / fast_hot
     - 70.0 / 76.0 / 62.5 deg
     - 74.2 / 79.1 / 69.4 deg
     - 70.3 / 76.5 / 62.6 deg

The simulated figure is within 1 deg of the extraction in every case (0.5 deg at most
for sizing G on either layout); the loop model alone reads 0 to 7 deg high, most at
fast_hot. The last row comes from the fresh wiring record of issue 15's layout
(``make wiring KIT=sky130``) and the sign-off run named in Channel matching, Runs.
On that layout the extracted hold gain margin, least of the six runs, is 5.89, 5.76
and 6.36 dB (channel B) against 6.3, 6.1 and 6.7 dB in the sizer's simulation, so
two corners end a little under the 6 dB that the sizer holds; the step deck of that run
with a 20 ps step and waveforms written stays within 0.22 LSB peak to peak from 93 to
100 ns and 0.11 LSB from 190 to 199 ns on every channel at all three corners, so the
ringing has not come back.

The gain margin
~~~~~~~~~~~~~~~

Sizing A kept 64.7 deg of hold margin after extraction, and still the 0 to 256 uA step
left ``vh`` ringing with a period of 1.7 ns (about 590 MHz) through the track phase and
into hold: 62 mV peak to peak at the end of the track phase at tt, still 11 mV at the
end of the run. The extracted loop gain of channel A at tt (hold bench, 128 uA) falls
through 1 at 302 MHz with 74 deg, but stays between 0.89 and 0.90 from 400 to 525 MHz and
is 0.69 where the phase reaches -180 deg: 3.2 dB of gain margin. The nulling resistor
puts the zero of Rz Cc (1.08 kohm, 0.25 pF: 590 MHz) there, and past it the loop gain
is flat near gm1 Rz. The schematic with the wiring record as lumped elements shows the
same curve (0.74 at -173 deg) and the same ringing, in 23 s instead of 13 minutes on
one thread, so the sizing attempts below were screened on it first.

The sizer and the hold bench now report the gain margin. Four sizings with 140 uA for
each integrator were signed off
(``signoff run signoff/th-sky130.toml``, 8 cores, each on the working tree of this issue
with that sizing, its layout and its own wiring record):

.. list-table::
   :header-rows: 1

   * - sizing
     - tail, null, Cc, hold units
     - model gain margin (least corner)
     - bandwidth (tt / slow_cold / fast_hot)
     - settling
   * - A: no gain-margin bound (committed until F)
     - 75 uA, 3.5 um, 11 um, 11
     - 2.4 dB
     - 131.8 / 113.7 / 135.3 MHz
     - 8.90 / 4.20 / 2.79 LSB
   * - B: at least 6 dB
     - 62 uA, 0.5 um, 11.5 um, 13
     - 10.7 dB
     - 120.2 / 105.2 / 121.3 MHz
     - 1.29 / 0.94 / 1.42 LSB
   * - C: at least 5 dB
     - 75 uA, 2.5 um, 11.5 um, 12
     - 5.5 dB
     - 116.0 / 99.4 / 116.3 MHz
     - 1.68 / 0.87 / 2.04 LSB
   * - D: at least 2 dB
     - 62 uA, 3.5 um, 10.5 um, 11
     - 4.3 dB
     - 138.1 / 119.3 / 141.9 MHz
     - 1.81 / 2.25 / 2.36 LSB

B, C and D remove the sustained ringing (B settles within 1.5 LSB at every corner,
D within 2.4), but each costs a row: B and C the bandwidth at slow_cold, because a
larger Cc slows the inner loop and the track loop then needs more hold units for its
60 deg; D the track loop's phase margin at fast_hot (58.9 deg after extraction, 60.0 in
the loop model). A fifth search with 62 deg of track margin in the model came back to
13 hold units and 106 MHz in the model at slow_cold and was not signed off. B's 0.5 um
nulling resistor also failed Magic's xhrpoly width rule (poly.1a), so the shortest body
the sizer tries is now 1.0 um.

Sizing A met every row but settling. Its bandwidth at slow_cold, 113.7 MHz, was 3 %
over the row: eleven hold units were the fewest that kept the track loop's 60 deg at
fast_hot (60.07 deg after extraction), and every sizing above with a larger Cc lost
bandwidth. Its gain-margin bound of 2 dB had been set just under its own 2.4 dB in the
loop model, not from a requirement, and the settling figure of A moved between
extractions of the same layout: 8.44, 8.57, 8.90 and 11.30 LSB at tt in four sign-off
runs, the finding of a marginal loop.

More integrator current
~~~~~~~~~~~~~~~~~~~~~~~

The next step, probed first by editing copies of A's extracted netlist (a nulling
resistor and Cc of other sizes, second-stage fingers added as repeated device lines,
hold plates scaled for a twelfth unit, a capacitor across the nulling resistor; ngspice
with the sign-off benches, one thread a run):

- A shorter nulling resistor with the same Cc raises the gain margin to about 6 dB
  (1.0 um: 6.1 to 6.3 dB) but takes 4 to 5 deg of hold margin at fast_hot, which falls
  under 60 deg.
- 30 uA more in the second stage gives the hold loop 3 to 4 deg back, and almost no
  gain margin or track margin by itself.
- A capacitor across the nulling resistor (60 to 120 fF) costs hold margin and gives
  under 1 dB.
- The steering nfet one or two fingers wider moves the track margin at fast_hot by
  less than 0.05 deg after extraction, although the loop model reads more.

So the spec gives each integrator 165 uA (``integrator_ua``, from 140; the supply row
keeps 1.98 mA at fast_hot), asks for 6 dB of hold gain margin in the loop model
(``hold_gain_margin_db``; the simulated figure reads 1 to 2 dB lower), and the sizer
steps Cc by 0.25 um instead of 0.5 um. Two sizings were signed off on the working tree
of this issue after ``make wiring KIT=sky130`` (``signoff run
signoff/th-sky130.toml``, 8 cores):

.. list-table::
   :header-rows: 1

   * - sizing
     - tail, stage 2, null, Cc, hold units, steering nfet
     - hold and track design margins
     - bandwidth (tt / slow_cold / fast_hot)
     - phase margin (tt / slow_cold / fast_hot)
     - settling
   * - E
     - 87.5 uA, 77.5 uA, 1.5 um, 11.5 um, 11, 8 um
     - 62 and 61 deg
     - 121.5 at slow_cold, 142.8 MHz at most
     - 59.87 at fast_hot, 62.36 deg at most
     - 1.68 to 2.11 LSB
   * - F (committed until G)
     - 87.5 uA, 77.5 uA, 1.5 um, 11.25 um, 11, 9.75 um
     - 61 and 62 deg
     - 141.9 / 123.0 / 145.5 MHz
     - 63.0 / 61.9 / 60.4 deg
     - 1.59 / 1.87 / 1.92 LSB

E missed the phase-margin row by 0.13 deg at fast_hot, where the loop model had read
61.0 deg: the track loop of the model reads about 1 deg high there, so the sizer now
holds it to 62 deg (``track_design_deg``, a key of its own beside ``hold_design_deg``;
the row stays at 60). Held to 62 deg with the 0.5 um Cc grid the search went to twelve
hold units and a model bandwidth of 119 to 122 MHz at slow_cold, about 109 to 111 MHz
after extraction; on the 0.25 um grid it found F. The hold design margin was lowered
from 64 to 61 deg for it: in the five sizings compared above, the simulated margin the
sizer holds to that value was within 1 deg of the extraction.

F after extraction keeps 69.8, 77.3 and 61.7 deg of hold margin with 4.4, 4.2 and
5.2 dB of gain margin (2.6, 2.2 and 3.9 dB for A), and the bandwidth at slow_cold is
123.0 MHz, 12 % over the row and over the 121 MHz that issue 14 asked for. The
record settled in one round of ``make wiring``. Its step still rang, though (What is
left of settling): the 6 dB were asked of the loop model, which reads the gain margin
1.7 to 2.8 dB over the simulated and the extracted loop.

The gain margin in the simulated loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``hold_gain_margin_db`` (6 dB) is now kept by the simulated hold loop, as
``hold_design_deg`` is: each later pass of the sizer raises the loop model's
gain-margin bound at each corner by what the model read over the simulation of the
plan before, and the confirming rounds grow Cc until the simulation keeps both 61 deg
and 6 dB (tests integrator-6.1 to 6.5; ``blest::size::calibrated_gains``). With the
wiring record of F the search moved two tail fingers (25 uA) to the second stage: past
the zero of the nulling resistor and Cc the loop gain sits near gm1 Rz, so a smaller
gm1 and a larger gm2 buy the gain margin, and the track loop then needs a twelfth hold
unit for its 62 deg. ``make wiring KIT=sky130`` settled in one round on sizing G:

.. list-table::
   :header-rows: 1

   * - sizing
     - tail, stage 2, null, Cc, hold units, steering nfet
     - hold gain margin: model / sizer's simulation / extracted bench
     - bandwidth (tt / slow_cold / fast_hot)
     - phase margin (tt / slow_cold / fast_hot)
     - settling
   * - F
     - 87.5 uA, 77.5 uA, 1.5 um, 11.25 um, 11, 9.75 um
     - 6.6 / 4.9 / 4.4 dB at tt, 6.7 / 4.5 / 4.2 at slow_cold, 8.4 / 5.6 / 5.2 at
       fast_hot
     - 141.9 / 123.0 / 145.5 MHz
     - 63.0 / 61.9 / 60.4 deg
     - 1.59 / 1.87 / 1.92 LSB
   * - G (committed)
     - 62.5 uA, 100 uA, 1.5 um, 10.25 um, 12, 9.5 um
     - 8.5 / 6.8 / 6.4 dB at tt, 8.8 / 6.5 / 6.3 at slow_cold, 9.8 / 7.0 / 6.9 at
       fast_hot
     - 132.0 / 115.0 / 134.2 MHz
     - 63.4 / 62.2 / 61.1 deg
     - 1.72 / 1.59 / 1.78 LSB

G after extraction (``signoff run signoff/th-sky130.toml``, 8 cores, working tree of
commit dd75cad) keeps 69.5, 75.7 and 61.9 deg of hold margin, 44.3 dB of integrator
gain at slow_cold and 1.964 mA at fast_hot. The extracted gain margin is the least of
the hold bench's six runs at each corner (its log).

The bandwidth at slow_cold, 115.0 MHz, is 4.5 % over the row but under the 121 MHz that
issue 14 asked for. The cause is the gain margin itself: with gm1 lowered for it, the
track loop reaches its design margin only with the twelfth hold unit, which lowers
Gmf / C by one twelfth, and gm1 / Cc falls from 316 to 296 MHz at tt. Of the sizings
of this note only E and F reached 121 MHz at slow_cold, with 6 dB asked of the loop
model alone; F, with 4.2 to 5.2 dB after extraction, rang.

What is left of settling
~~~~~~~~~~~~~~~~~~~~~~~~

G settles to 1.72, 1.59 and 1.78 LSB against a 0.5 LSB row (F: 1.59, 1.87 and
1.92 LSB). F had two causes; G has removed the first.

The first was ringing: F's gain margin of 4.2 to 5.2 dB was less than the 6 dB asked of
the loop model. The step deck on CI's extracted netlist of 785adf2 at tt (ngspice, 20 ps
step, waveforms written) rang with a period of 1.6 to 1.7 ns. From 90 to 100 ns,
late in the hold phase that the bench reads, the two up-step channels moved 2.2 and
7.0 LSB peak to peak (the down-step channels 0.07 and 0.29 LSB), and from 180 to 199 ns
still 6 to 8 LSB. The held values that the bench compares fell on this ringing. The
same deck on the extracted netlist of G (the working-tree sign-off of dd75cad, one
ngspice thread a corner) is quiet: from 93 to 100 ns the four channels move 0.01 to
0.29 LSB peak to peak at the three corners, and from 190 to 199 ns 0.04 to 0.28 LSB.

The second is the hold edge. On the wired schematic of sizings without sustained
ringing (the probes of More integrator current, tt), the
held value of the up-step channel 98 ns into the bench differs from its settled held
value by 1.7 to 2.0 LSB while its tracked value at the hold edge (74.9 ns) is already
within 0.2 to 0.7 LSB of its settled tracked value, and the channel is quiet (0.2 LSB
peak to peak) from 90 to 100 ns. What differs between the two hold edges that the bench
compares is the other channel: at 75 ns it starts tracking a full-scale step of its
own, at 175 ns it tracks the value it already holds. Three nanoseconds after the
edge ``iin`` sits at 0.561 V in the first case and 0.526 V in the second, while the
holding channel's steering switch is still turning off, so the charge that reaches its
hold capacitor differs. This was measured on F's probes, not again on G; G's figures
(1.6 to 1.8 LSB with the ringing gone) are the same size. The stretch rows pedestal
and pedestal_spread and the channel-matching issue deal with the same switch and clock
edges; the settling row stays in ``signoff/pending`` with this cause and the figures
above.

Three sign-off runs of sizing F: the working tree before commit 785adf2 (8 cores),
CI's clean clone of 785adf2 (2 cores) and a second clean clone of 785adf2 (6 cores):

.. list-table::
   :header-rows: 1

   * - run
     - settling (tt / slow_cold / fast_hot)
     - hold margin
     - phase margin
   * - working tree, 8 cores
     - 1.5917 / 1.8652 / 1.9214 LSB
     - 69.81 / 77.34 / 61.72 deg
     - 63.02 / 61.94 / 60.40 deg
   * - CI clone, 2 cores
     - 1.5958 / 1.8639 / 1.9201 LSB
     - 69.79 / 77.32 / 61.71 deg
     - 63.03 / 61.92 / 60.41 deg
   * - second clone, 6 cores
     - 1.5145 / 1.8684 / 1.9430 LSB
     - 70.31 / 77.82 / 62.17 deg
     - 62.89 / 61.84 / 60.28 deg

The first two agree within 0.005 LSB; the third is 0.08 LSB lower at tt and 0.02 LSB
higher at fast_hot. Its GDS differs from the first only in the structures' time stamps,
and its extracted netlist has the same resistor and capacitor values per net and per
net pair, but channel A's hold loop reads 0.5 deg more (channel B within 0.06 deg): the
extraction attached the same elements at other points of channel A's wiring. Two more
``signoff extract`` runs of that clone's GDS differed from each other in 1456 lines of
the netlist and read 69.85 and 69.81 deg on channel A at 256 uA, so the extraction is
not the same from run to run. With the step still ringing, the held values fall on
another phase of the ringing and the settling figure moves by hundredths of an LSB: per
the project's lessons this is a finding of the loop's margin, not noise. Supply and gain
agree to the last digit.

Three sign-off runs of sizing G: the working tree of commit dd75cad (8 cores), a clean
clone of dd75cad (3 cores) and CI's clean clone of dd75cad (2 cores):

.. list-table::
   :header-rows: 1

   * - run
     - settling (tt / slow_cold / fast_hot)
     - hold margin
     - phase margin
   * - working tree, 8 cores
     - 1.7181 / 1.5855 / 1.7776 LSB
     - 69.50 / 75.74 / 61.92 deg
     - 63.38 / 62.16 / 61.14 deg
   * - clean clone, 3 cores
     - 1.7302 / 1.5861 / 1.7709 LSB
     - 69.20 / 75.46 / 61.65 deg
     - 63.37 / 62.14 / 61.12 deg
   * - CI clone, 2 cores
     - 1.7282 / 1.5838 / 1.7669 LSB
     - 69.16 / 75.42 / 61.60 deg
     - 63.34 / 62.12 / 61.10 deg

The extraction still attaches the wiring differently from run to run (the hold margin
moves by up to 0.34 deg, the bandwidth at slow_cold reads 114.90 MHz in CI), but with the step no longer ringing the settling figures of
the three runs agree within 0.012 LSB at every corner, inside the 0.05 LSB that issue 14
asked for. Supply, gain and area agree to the last digit.

Runs
----

The netlist, the layout and the benches are the same at commits 477927a and badf8b1;
badf8b1 adds the ``sch_MHz`` column to the sizing report.

- Sizing report figures: ``bin/blest size sky130 th`` at badf8b1, and the amplifier poles at 43b354b.
- Schematic figures: ``signoff sim signoff/th-sky130.toml BENCH --schematic --corner C``
  for ``ac``, ``loop``, ``step`` and ``supply`` at the three corners, in a copy of the
  tree at 477927a after ``make all``.
- Extracted figures: ``signoff run signoff/th-sky130.toml`` at 477927a (Sign-off time,
  Recorded run), and the ngspice probes of Settling after extraction on copies
  of that run's step and ac decks and cells; the C-only netlist came from ``signoff sim
  signoff/th-sky130.toml step --corner tt`` with ``parasitics = "c"`` in a scratch copy.
- With the compact floorplan: ``signoff run signoff/th-sky130.toml`` at 880cc98 and, for the
  hold-margin attempt, in a scratch copy with ``hold_margin_deg 60``; the hold-loop probes ran
  with ngspice on copies of the schematic netlist and of the run's extracted netlist.
- The hold loop after extraction: ``make wiring KIT=sky130`` then ``signoff run
  signoff/th-sky130.toml`` on the working tree of issue 14 for each sizing of the
  tables (A to C are not committed; their spec values are in the table), and
  ``signoff run`` again in CI's clean clone for the committed sizing A (its layout is
  the one of the first run, rebuilt from the same record). The ringing and
  the loop-gain curve come from copies of those runs' step decks and hold-bench results,
  and from the same step deck on the wired schematic (``build/sky130/size/wired.spice``).
- Sizings E and F: ``make wiring KIT=sky130`` then ``signoff run signoff/th-sky130.toml``
  on the working tree of issue 14 (8 cores); F again in CI's clean clone of the commit
  that records it (closing note of issue 14). The probes of More integrator current ran
  on copies of A's and E's extracted netlists with the sign-off decks and command
  benches (``SIGNOFF_NETLIST`` and ``SIGNOFF_HEADER`` set by hand), and the settling
  split on the wired schematic of the sizer with the step deck.
- Sizing G: ``bin/blest size sky130 th`` and ``make wiring KIT=sky130`` at commit dd75cad
  (one round), then ``signoff run signoff/th-sky130.toml`` on that working tree
  (8 cores), in a clean clone of dd75cad (3 cores, after ``make all``) and in CI's
  clean clone of dd75cad (2 cores, ``.ci/run``). The quiet hold phase comes from the
  step deck of the first of those runs, with a 20 ps step and waveforms written, one
  ngspice thread a corner.
- The probes are not in CI. The two earlier sizings of the attempts table were
  signed off on commits before 477927a and are not repeated here.
