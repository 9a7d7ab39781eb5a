The summing node
================

The input current, the Gmf output and the 128 uA pedestal sink meet at ``iin``. In
track the integrator holds its input ``g``, and through the closed steering switch also
``iin``, at ``vri`` plus its own input offset. A channel whose integrator sits 1 mV higher
moves ``iin`` by 1 mV, the Gmf output and the sink answer with 1 mV over their
resistance at ``iin``, and the channel holds a different value. The random offset
between the channels is therefore the integrators' offset difference times a
sensitivity of about 1 LSB per mV over that resistance in kohm.

On the present design the resistance is about 4 kohm, so that sensitivity is 0.25 LSB
per mV and the random offset is near 2 LSB of sigma. This note gives the bench that
measures the resistance, the sizer's prediction of it, the matching budget, and what
we found when the summing node was cascoded on copies of the schematic. The cascoded
node is not drawn: it met the resistance but cost 7 to 10 degrees of track-loop phase
margin, which the design does not have (Cascoding the summing node, below).

The summing bench
-----------------

``bin/blest summing sky130`` is a command bench that signoff runs at every corner on
its netlist. It cuts the track loop at the Gmf gate for AC only: each gate on ``fb`` (or
on a piece of it) moves to a new node, which a 1e9 H inductor joins to the old piece
and 1 F grounds, so the operating point is that of the closed loop and the Gmf input
is AC ground. Each channel tracks in turn at 0 and 256 uA, and a 1 A AC current
flows into ``iin``. The middle of the range is left out because every run is an
operating point of the whole extracted block (26 s on one core at tt), and the figure
falls monotonically from 0 to 256 uA on every netlist measured (the table below). The figure of a run is 1/Re(1/Z) at 100 Hz, where Z = v(iin), because
the integrator behind the closed switch is capacitive there; a run fails when 100 Hz
and 316 Hz differ by more than 5 %. ``resistance_kohm`` is the least of the four runs and
the project row ``summing_resistance`` asks for 30 kohm at every corner.
``tests/summing.test`` runs the bench on behavioural stand-ins (a known 50 kohm, 29.7
and 30.3 kohm against the row, unequal channels in both orders, missing and garbled
results).

.. list-table:: Summing node on the schematic (``signoff sim signoff/th-sky130.toml summing --schematic``, run while the bench still read the middle level too)
   :header-rows: 1

   * - corner
     - 0 uA
     - 128 uA
     - 256 uA
     - resistance_kohm
   * - tt
     - 4.207
     - 3.988
     - 3.828
     - 3.828
   * - slow_cold
     - 4.810
     - 4.512
     - 4.309
     - 4.309
   * - fast_hot
     - 3.145
     - 3.010
     - 2.914
     - 2.914

Both channels read alike. After RC extraction the bench reads 4.14, 4.68 and 3.11 kohm
(the sign-off run of Runs, below): the recorded 101 ohm of wiring to the pair sources
adds to the degeneration.

The least figure was compared once with a hand calculation from the operating point
of the same schematic at tt and 256 uA (ngspice ``op``, BSIM gm, gmbs and gds). With
``fb`` held, a change of ``iin`` moves pair2's current, which returns through the
545 ohm degeneration resistor to pair1 and comes back through the mirror, so pair2's
degenerated output conductance counts 1.875 times: 74.0 uS from pair2 gives 138.7 uS,
mirror2 adds 106.8 uS and the sink 13.9 uS, 3.854 kohm in all against the bench's 3.828.

The sizer's prediction
----------------------

The sizing report has a table of the summing node at every corner: the resistance
at 0, 128 and 256 uA and the conductance of each side where it is least, from the
device tables (gm/ID, gds/ID and the body factor at each device's bias, the drawn
degeneration resistor with its recorded wiring). It reads 4.20, 4.37 and 2.96 kohm at
256 uA against the bench's 3.83, 4.31 and 2.91 kohm, within 10 % at tt and 2 % at the
other corners (``bin/blest size sky130 th`` in the working tree of this issue). The
prediction uses the recorded wiring, so it belongs beside the extracted figures, 4.14,
4.68 and 3.11 kohm, within 7 %.

The matching budget
-------------------

``bin/blest sweep sky130`` fits Pelgrom coefficients to fixed-seed samples of the kit's
own mismatch model at tt: 200 pairs of diode-connected devices at 2 x 0.5 um and 8 x 2
um, each at a moderate and a strong current density, with the sign-off samples'
``MC_MM_SWITCH=1`` and one seed per device. The law is sigma(dVgs)^2 = (A_vt^2 +
A_beta^2 / (gm/ID)^2) / (W L). The kit moves the threshold alone, and in strong
inversion the gate voltage of pfet_01v8_lvt follows only about 0.74 of that shift
(0.86 in moderate inversion), so its second square comes out negative. It is kept with
its sign, and the law is read only between half the least and twice the most gm/ID
that was measured.

.. list-table:: Mismatch coefficients (``build/sky130/tables``, ``bin/blest sweep sky130``)
   :header-rows: 1

   * - device
     - A_vt (mV um)
     - A_beta^2 ((% um)^2)
     - hand value of A_vt from the model file
   * - nfet_01v8
     - 5.03
     - 0.28
     - 4.75 (6.10 and 4.85 at the two sizes with the model's size factors)
   * - pfet_01v8
     - 8.54
     - 1.08
     - 8.28
   * - nfet_01v8_lvt
     - 7.74
     - 0.82
     - 7.72
   * - pfet_01v8_lvt
     - 13.69
     - -21.9
     - 15.40

Every point lies within 2 % of its law (pfet_01v8_lvt within 9 %). The hand values are
the per-device threshold sigma of the model's global file over sqrt(W L), times sqrt(2)
for a pair.

The sizer then moves the gate of each of channel A's own devices by 5 mV (a DC source
in series, in a copy of the schematic in which only channel A has the shifted cell) and
reads the offset of the tracked values, channel A tracking against channel B tracking
at 128 uA, from two operating points and an LSB from a 16 uA DC step. The tracked value
is the held value less the hold step, so every error that reaches the summing node
shows there. The DC reading agrees with the transient offset deck of Channel matching
(Random offset): 0.2508 against 0.248 LSB per mV on the pair, +0.300 and -0.284 against
+0.299 and -0.283 on the mirror, -0.016 on the second-stage driver. The steering switch
carries no DC current in track, so its part is its channel charge: half of the
conducting gate's charge reaches ``g``, and a threshold step moves it by that gate's
capacitance. The shared devices (Gmf, pedestal, bias) move both channels alike and
drop out.

.. list-table:: Matching budget of the present sizing at tt (sizing report)
   :header-rows: 1

   * - device of channel A
     - W / L (um)
     - sigma of Vgs (mV)
     - LSB per mV
     - part of sigma (LSB, both channels)
   * - integrator mirror, output side
     - 10 / 0.5
     - 2.456
     - +0.300
     - 1.042
   * - integrator mirror, diode side
     - 10 / 0.5
     - 2.456
     - -0.284
     - 0.987
   * - integrator pair, both sides
     - 40 / 0.5
     - 2.092
     - 0.251
     - 0.742 each
   * - second-stage driver
     - 32 / 0.5
     - 1.373
     - -0.016
     - 0.031
   * - steering nfet (channel charge)
     - 9.5 / 0.15
     - 4.587 (threshold)
     - 0.004
     - 0.028
   * - every other device
     -
     -
     - 0.007 or less
     - 0.015 or less

The predicted sigma is 1.78 LSB, 5.34 LSB at 3 sigma against the 0.7 LSB of
``offset_random``. All of it is the integrator term: 0.251 LSB per mV times 7.09 mV, the
sigma of the two integrators' offset difference. The plan's share for that term is
0.067 LSB of sigma, so with these devices the summing node must reach 106 kohm, or at
4 kohm the integrator's pair and mirror would need 704 times their gate area. At the
row's 30 kohm they would need about 12 times. The switch charge mismatch is 0.03 LSB,
far under the 0.6 LSB that the plan's budget set aside for it.

The prediction against the samples at tt:

.. list-table::
   :header-rows: 1

   * - run
     - sigma (LSB)
     - prediction against it
   * - 30 fixed-seed samples after RC extraction (sign-off, Runs below)
     - 2.04
     - -13 %
   * - 30 fixed-seed samples on the schematic (Channel matching, Random offset)
     - 1.34
     - +33 %
   * - 20 fresh-seed samples on the schematic (issue record of e46664e)
     - 1.74
     - +2 %
   * - 10 samples, seeds 501 to 510, on the schematic (issue record of e46664e)
     - 1.80
     - -1 %

Thirty samples leave about 13 % on a sigma, and the three schematic runs spread from
1.34 to 1.80 LSB.

Cascoding the summing node
--------------------------

The plan's summing node puts cascodes on both sides of Gmf's output branch, matched on
the diode side, and on the pedestal sink, with gate biases from ``iref``. We tried it on
copies of the schematic netlist of e46664e, measuring each copy with the loop command
(``bin/blest loop sky130`` with ``SIGNOFF_NETLIST`` on the copy and signoff's model
header of the corner), the ac deck and operating points (ngspice, one thread a run).
Saturation margin is Vds minus BSIM's vdsat, least over 0, 128 and 256 uA.

Headroom came first. At fast_hot ``iin`` sits at ``vri``, 0.452 V, and the pair's
source ``s2`` at 0.835 V, because ``vrg`` is an nfet diode voltage that falls to 0.349 V
there while the pfet pair's threshold falls to 0.25 V. Under ``iin`` the mirror and its
cascode must share 0.452 V with 0.1 V of margin each, which needs both at about 1 uA/um
(320 um mirror, 320 to 480 um cascode, vdsat 0.11 and 0.12 V at fast_hot); with the
drawn 160 um mirror the best gate bias left 0.078 V. Above ``iin`` the pair and a pfet
cascode need ``vrg`` near 0.6 to 0.8 V at fast_hot and no higher than about 0.5 V at
slow_cold, where the window's top is 0.644 V. An nfet diode moves the other way (0.526 V
at slow_cold, 0.349 V at fast_hot). A reference that rises with temperature does it: a
regular-threshold nfet diode at high density (zero temperature coefficient, about
1.2 V) level-shifted down by an nfet follower in weak inversion gave ``vrg`` of 0.565,
0.485 and 0.676 V. The nfet cascodes' gate came from a regular-threshold nfet diode at
5 uA (0.779, 0.813 and 0.741 V), the pfet cascode's from a pfet replica hung from a
second such diode (0.123, 0.041 and 0.275 V). A grounded gate does not serve the pfet
cascode: at fast_hot its source then sits one threshold (about 0.4 V with the body
effect) over ground, under ``iin``.

.. list-table:: Cascoded summing node on schematic copies (tt / slow_cold / fast_hot)
   :header-rows: 1

   * - copy
     - least margin (V)
     - summing node (kohm)
     - track phase margin (deg)
     - bandwidth (MHz)
   * - as drawn
     - 0.116 (pair2, fast_hot), 0.41 at slow_cold
     - 3.99 at tt (bench above)
     - 63.8 / 64.0 / 61.4
     - 146.6 / 127.6 / 152.5
   * - cascodes with the bias generators above, 5 pF on each cascode gate
     - 0.101 (sink), 0.007 (pair2, fast_hot)
     - 64.8 / 82.5 / 40.0
     - 56.4 / 57.0 / 51.3
     - 169.6 / 148.9 / 190.0
   * - the same with a thirteenth hold unit
     - the same
     - the same
     - 58.7 / 59.2 / 53.9
     - 156.8 / 137.3 / 177.6
   * - pfet cascode 40 um, ideal ``vrg`` of 0.60 / 0.47 V, fourteenth unit
     - not balanced
     - not measured
     - 62.7 / 62.9 at tt and slow_cold
     - 137.1 / 120.0
   * - no pfet cascode, the Gmf pair at L = 1 um (280 um)
     - 0.101 (sink)
     - 36.1 / 37.1 / 32.5
     - 56.5 / 54.6 / 52.6
     - 178.4 / 160.4 / 199.9

The cascoded node reaches 40 to 98 kohm, enough for the budget, but the track loop
loses 7 to 10 degrees, and the bandwidth rises only because the closed loop peaks.
Split at tt, one change at a time: the wider mirror cost 2.2 degrees, the bias
generators 0.4, the nfet cascodes 3.5 and the pfet cascode 4.2 (2.6 at L = 0.5 um).
The bias nodes coupled signal through the cascodes' gate capacitance and cost another
3 to 6 degrees between 10 and 30 MHz until 5 pF held each gate. Feed-forward
capacitors across the cascodes made it worse (55.9 to 54.1 degrees at tt with 0.5 to 2
pF). Each added hold unit buys about 2.4 degrees and costs about 8 % of bandwidth, and
slow_cold after extraction has only 6 % over its 110 MHz (116.6 MHz at e46664e), so
hold units cannot pay for the cascodes.

What does buy track margin is the integrator's input stage. Doubling its tail from 62.5
to 125 uA raised the drawn design's track margin from 63.8 to 70.4 degrees at tt and
from 61.4 to 67.6 degrees at fast_hot, while 1.5 and 2 times the second-stage current
did nothing (63.5 and 63.1 degrees). That costs 125 uA of supply against 34 uA of
margin at fast_hot, so the cascoded node needs current moved from elsewhere, most
naturally from the Gmf tails (800 uA), whose window the rising ``vrg`` widens at
slow_cold. That is a new sizing of Gmf and the integrator together, with its own
layout, and it was not done in this issue. Three more copies show the way. Each is the
cascoded copy of the table above with its integrator tails and Gmf tails changed
(supply as the DC operating point with channel A tracking at 0 uA; the drawn design
reads 2.042 mA there at fast_hot against 1.966 mA from the supply bench after
extraction, so these figures compare only with each other):

.. list-table:: Cascoded copies with the current moved (tt / slow_cold / fast_hot)
   :header-rows: 1

   * - integrator tail, Gmf tail (uA)
     - least margin (V)
     - summing node (kohm)
     - track phase margin (deg)
     - bandwidth (MHz)
     - DC supply at fast_hot (mA)
   * - 62.5, 400 (drawn)
     - 0.116 (pair2, fast_hot)
     - 3.99 at tt
     - 63.8 / 64.0 / 61.4
     - 146.6 / 127.6 / 152.5
     - 2.042
   * - 125, 350
     - 0.018 (pair2, fast_hot)
     - 71.1 / 89.3 / 45.0
     - 64.2 / 64.9 / 59.1
     - 163.6 / 141.3 / 192.5
     - 2.024
   * - 150, 350, ``vrg`` raised by a longer reference diode
     - 0.068 (pair2, fast_hot)
     - 75.7 / 92.7 / 52.3
     - 65.4 / 65.4 / 60.1
     - 162.2 / 140.6 / 194.4
     - 2.074
   * - 187.5, 325
     - 0.024 (pair2, fast_hot)
     - 74.7 / 93.1 / 48.1
     - 67.2 / 67.9 / 62.1
     - 154.6 / 133.1 / 186.6
     - 2.107

So the cascoded node keeps the drawn design's margins and bandwidth when the
integrator's input stage gets two to three times its tail, but the current that this
takes from the Gmf tails is not enough: the supply lands 30 to 65 uA over the drawn
design's at fast_hot, where the row had 34 uA to spare, and pair2 still lacks 0.03 to
0.08 V at fast_hot. The next sizing has to find that current elsewhere (the 40 uA
``vri`` leg, the 280 uA follower sinks) and raise ``vrg`` further at fast_hot. Its effect on INL (a smaller tail swings
the pair further) belongs with the fast_hot transfer issue.

Runs
----

- Summing bench on the schematic: ``signoff sim signoff/th-sky130.toml summing
  --schematic --corner CORNER`` in the working tree of this issue (the design of
  e46664e).
- Sizer figures and the matching budget: ``bin/blest size sky130 th`` in the same tree.
- Mismatch coefficients: ``bin/blest sweep sky130`` in the same tree.
- Sign-off: ``signoff run signoff/th-sky130.toml`` in the working tree of this issue
  after ``make all`` (8 cores, 13.5 minutes, SIGNOFF OPEN). The design is that of
  e46664e, so every other row reads as it did there: bandwidth 116.57 MHz at
  slow_cold, phase margin 60.88 deg and supply 1.966 mA at fast_hot, and the 30
  offset samples -6.21 to 6.05 LSB at 3 sigma about a mean of -0.08 LSB.
- Cascode copies: schematic netlists of e46664e edited by hand outside the repository,
  run as described above; none of them is committed.
