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
     - pfet_01v8_lvt pair 40/0.5, ``g`` against ``vri``; pfet_01v8_lvt tail 40/1
     - 100 uA from ``vbp``; ``vri`` sets the virtual ground where the nfet steering
       switch has 0.25 V of overdrive
   * - first-stage load
     - nfet_01v8_lvt mirror 10/0.5, diode ``d`` on the ``g`` side, output ``o1``
     - ``o1`` sits one nfet Vgs above ground
   * - second stage
     - nfet_01v8_lvt 8/0.5 on ``o1``, pfet_01v8_lvt 16/1 current source, output ``o2``
     - 40 uA at the mirror's current density, so ``o1`` equals ``d`` at balance
   * - output
     - nfet_01v8_lvt follower 40/0.15; nfet_01v8 sink 140/1 on its own diode (5/1 on a
       10 uA leg)
     - 280 uA, above the 256 uA that a full-scale step drives through C
   * - boost
     - nfet_01v8 20/0.5 from ``vh`` to ground, gate on ``o1``
     - about 15 uA at rest; several hundred uA when a large step raises ``o1``
   * - compensation
     - MIM Miller capacitor 10 x 10 um from ``vh`` to ``o1`` (0.18 to 0.23 pF)
     - sets gm1/Cc near 420 MHz
   * - hold
     - 9 MIM units of 10 x 10 um from ``vh`` to ``g`` (1.6 to 2.1 pF)
     - sized by the sizer, see below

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

The figures are from the sizing report (``bin/blest size sky130 th``, commit of this
note):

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
the gain comes from a second stage. At fast_hot the pair drain (0.58 V) is within
|Vtp| + Vds,sat of the gate, and the sink keeps its saturation down to ``vh`` near
0.1 V because it runs at 2 uA/um.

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
steering switch. Gmf itself is taken as flat with frequency. The sizer starts from the
hold units that equation (3) gives for the 125 MHz design bandwidth and adds units
while the predicted track margin is under 60 degrees at any corner; it stops the
sizing when the integrator gain is under 40 dB or the hold margin under 45 degrees.

Prediction against the schematic
--------------------------------

Schematic figures from ``signoff sim signoff/th-sky130.toml ac --schematic`` and
``... loop --schematic`` on the netlist of this commit; predictions from the sizing
report of the same commit. Gmf measured is 1 uA over the step bench's ``lsb_mv``.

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
     - 209.6 MHz
     - 198.0 MHz
     - +5.9 %
     - 122.8 MHz
     - 107.7 MHz
     - 66.2 deg
     - 65.1 deg
     - 1.477 mS
     - 1.395 mS
   * - slow_cold
     - 176.5 MHz
     - 169.7 MHz
     - +4.0 %
     - 107.9 MHz
     - 96.9 MHz
     - 68.5 deg
     - 65.4 deg
     - 1.470 mS
     - 1.425 mS
   * - fast_hot
     - 248.9 MHz
     - 209.5 MHz
     - +18.8 %
     - 134.6 MHz
     - 112.4 MHz
     - 61.8 deg
     - 62.1 deg
     - 1.427 mS
     - 1.235 mS

The bandwidth is within 15 % at tt and slow_cold and misses at fast_hot. The miss
follows the Gmf prediction, which is 16 % high at fast_hot, where the Gmf pair runs
near triode: scaled by the measured Gmf, the predicted crossover would be 110 MHz
against 112 MHz. The miss stands in ``signoff/pending`` under
``blest:th-sky130-predict``. Before the body effect entered the Gmf formula, Gmf was
12 to 19 % high at every corner and the bandwidth missed by 15 to 23 %.

The phase margin was checked once by a second method at tt on the schematic: a 4 uA
step at mid scale with the clock static overshoots by 2.2 %, which the second-order
relation turns into 68.6 degrees, against 65.6 degrees from the loop bench at 128 uA
(``tests/cases/loop/overshoot.sp`` after ``signoff sim signoff/th-sky130.toml loop
--schematic --corner tt``). The relation reads high here because the loop has poles
above crossover beyond the second and vh first moves the wrong way through C.
