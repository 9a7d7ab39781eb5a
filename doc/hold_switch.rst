The hold switch
===============

Each channel's steering switch is a pass gate from the summing node ``iin`` to the
integrator input (``ga`` or ``gb``): an nfet_01v8_lvt (l = 0.15 um) with its gate on
``trk_a`` and a pfet_01v8_lvt (l = 0.35 um) with its gate on ``trk_a_n``. When the channel
goes to hold, the charge that the switch leaves on the integrator input stays on the
hold capacitor C, so the held value steps by -Q/C. We call that step the pedestal.

The virtual ground ``vri`` is set for 0.25 V of nfet overdrive at slow_cold (0.253 V).
At tt and slow_cold the pfet is then off (overdrive -0.04 and -0.18 V), and only at
fast_hot does it conduct (0.14 V). A higher ``vri`` would break the nfet's overdrive
bound at slow_cold, so the virtual ground is not a free choice here.

Charge model
------------

The sizer counts, for each half, the part of the gate swing during which the channel
conducts and the part after it has turned off:

- while the gate still has overdrive, the channel charge and the overlap charge of that
  part of the swing (together, the whole gate capacitance times the overdrive) split
  evenly between the two sides;
- the rest of the swing reaches the integrator input through the overlap capacitance
  on that side only.

Electrons from the nfet and holes from the pfet give the net charge Q. The gate
capacitance in conduction comes from the device tables (``cgg_w``). The overlap is the
drain overlap capacitance alone (``cov_w``, BSIM4's ``cgdo`` per um), which the sweep now
records. Our first model took half the off-state gate capacitance as the overlap. For
the pfet_01v8_lvt that is 0.55 fF/um, almost all of it gate to bulk, while its drain
overlap is 0.02 fF/um (0.24 fF/um for the nfet_01v8_lvt). The first model therefore saw a
wide pfet cancel the nfet's charge at every corner, which it cannot do while it is off.

Width choice
------------

For every nfet up to the kit's 10 um, the sizer takes the pfet (fingers of 1 to 5 um on a
0.25 um grid, at most 40 um for area) with the smallest worst-corner net charge whose
conductance keeps the switch pole above 3 x 125 MHz at every corner. A narrower nfet
carries less charge, but its resistance ahead of the integrator costs track-loop
phase, so the nfet is the narrowest that keeps the 60 deg track margin with the hold
units that the kit's nfet needs. The sizing report (``bin/blest size sky130 th``,
commit 880cc98) gives an nfet of 8.75 um (5 x 1.75) and a pfet of 40 um (8 x 5):

.. list-table::
   :header-rows: 1

   * - corner
     - nfet channel
     - nfet overlap
     - pfet channel
     - pfet overlap
     - net
     - predicted pedestal
   * - tt
     - -3.84 fC
     - -2.69 fC
     - 0
     - 1.44 fC
     - -5.08 fC
     - +3.31 LSB
   * - slow_cold
     - -1.55 fC
     - -2.95 fC
     - 0
     - 1.25 fC
     - -3.26 fC
     - +1.86 LSB
   * - fast_hot
     - -6.43 fC
     - -2.31 fC
     - 3.92 fC
     - 1.53 fC
     - -3.29 fC
     - +2.37 LSB

The pfet reaches the 40 um bound because every um of its overlap lowers the tt residue,
which is the worst. It cannot cancel at tt or slow_cold, where it never conducts.

Second simulation
-----------------

``bin/blest charge sky130`` puts the sizing's switch alone in ngspice at each corner: the
summing-node side on an ideal source at ``vri``, the integrator side on a capacitor of
the hold value, both gates swinging off together in 0.2 ns. The charge is C times the
step of that node. ``tests/charge.test`` runs it and fails when the two disagree in sign
or by more than a factor of 1.5 (commit 880cc98):

.. list-table::
   :header-rows: 1

   * - corner
     - predicted
     - simulated
     - ratio
   * - tt
     - -5.081 fC
     - -4.876 fC
     - 0.96
   * - slow_cold
     - -3.256 fC
     - -3.687 fC
     - 1.13
   * - fast_hot
     - -3.289 fC
     - -3.820 fC
     - 1.16

The same deck with the switch of commit a48d1c7 (nfet and pfet 10 um) gives -7.59,
-5.62 and -9.07 fC, against -6.31, -2.83 and -9.28 fC from the first model, so the
first model was a factor of 2 off at slow_cold.

With the first sizing of issue 14 (A: nfet 4.5 um, pfet 40 um, 11 hold units) the same
deck gave -1.639, -1.340 and +0.602 fC at tt, slow_cold and fast_hot against the
predicted -1.91, -1.07 and +0.96 fC (ratios 0.86, 1.25 and 0.63; ``bin/blest charge
sky130`` at b24c729). The sign held everywhere, but at fast_hot the deck left less than
two thirds of the predicted charge, outside the factor of 1.5, where the pfet's channel
charge nearly cancels the nfet's and a small error in either is a large part of the
rest. ``tests/charge.test`` keeps that switch as a listed miss (case charge-2.2, which
expects the miss). With sizing F (nfet 9.75 um in three fingers, pfet 40 um) the deck
gave -5.795, -4.366 and -5.030 fC against -5.826, -3.771 and -4.288 fC (ratios 0.99,
1.16 and 1.17; ``tclsh tests/charge.test`` on the working tree of issue 14, case
charge-2.1). With the committed sizing G (nfet 9.5 um in two fingers, pfet 40 um) it
gives -5.575, -4.262 and -4.573 fC against -5.640, -3.642 and -4.038 fC (ratios 0.99,
1.17 and 1.13; the same test at commit dd75cad). The wider nfet that the track design
margin asks for roughly doubles the charge of A.

Pedestal in the block
---------------------

The pedestal bench (``bin/blest pedestal sky130``) reads each channel's follower output
where its hold edge starts and 20 ns later, at 0, 128 and 256 uA. On the schematic
(``signoff sim signoff/th-sky130.toml pedestal --schematic --corner C`` at commit b39afa0,
the same design as 880cc98):

.. list-table::
   :header-rows: 1

   * - corner
     - predicted
     - pedestal_lsb
     - pedestal_spread_lsb
     - pedestal_mismatch_lsb
   * - tt
     - +3.31
     - 0.985 (held value rises)
     - 0.038
     - 0.000
   * - slow_cold
     - +1.86
     - 1.346 (held value rises)
     - 0.063
     - -0.005
   * - fast_hot
     - +2.37
     - 2.771 (held value falls)
     - 0.542
     - -0.010

After RC extraction, with sizing G on the layout of issue 15 (``signoff run
signoff/th-sky130.toml``, the run named in Channel matching, Runs), the pedestal is
0.61, 0.53 and 3.30 LSB at tt, slow_cold and fast_hot, and both channels step alike
(at 128 uA -0.52 and -0.34 LSB at tt, -0.43 and -0.38 at slow_cold, -3.30 and -3.22 at
fast_hot). On the layout of issue 14 the channels stepped in opposite directions
(+4.22 and -3.37 LSB at tt) through clock couplings that issue 15 removed (Channel
matching, Systematic offset after extraction). The earlier extracted runs are named in
Runs, below.

The model agrees with the lone switch but not with the block. At fast_hot the block
steps the other way (-1.94 mV at 128 uA against +1.66 mV predicted). Two effects were
found with ngspice on copies of the schematic netlist (commit dda816d, 128 uA, ``vh_a``
0.1 ns before and 20 ns after the hold edge):

- The clock generator makes ``trk_a_n`` one inverter before ``trk_a``, so the pfet's gate
  has swung while the nfet still conducts (the pfet is off 0.17 ns earlier at tt).
  What the pfet couples onto the summing node then flows through the nfet to the
  integrator input, so both of its sides count. A pfet width sweep (10, 20, 30 and 40
  um) moves the tt pedestal by 0.076 fC per um of pfet, against 0.072 fC/um for both
  overlaps, and by 0.235 fC/um at fast_hot, against 0.275 fC/um for its whole channel
  and overlap charge.
- The nfet's share in the block is smaller than half: extrapolated to no pfet, the
  integrator input receives 4.8, 4.4 and 5.6 fC at tt, slow_cold and fast_hot against
  6.5, 4.5 and 8.7 fC in the model.

With complementary gates driven by an ideal inverse of ``trk_a`` the pedestal was +1.14,
+1.20 and -0.72 mV, so the gate order is not the only difference. These two effects are
not in the sizer's model, and the pedestal prediction stands as a miss in
``signoff/pending``.

The pedestal does not depend on the input, because the switch always opens at the
virtual ground: the spread is under 0.07 LSB except at fast_hot and 256 uA, where the
tracked ``vh`` (223 mV) is near the bottom of the window. Both channels agree within
0.01 LSB on the schematic.

What would meet 1 LSB
---------------------

No pfet width meets the 1 LSB stretch row: from the width sweep the best is near 33 um,
about 1.4 LSB at every corner. A half-size nfet dummy on the integrator side, with its
gate on ``trk_a_n`` and source and drain on ``ga``, absorbs the nfet's charge at every
corner, since it has the same overdrive. On the schematic (same probe), a 2.5 um dummy
with a 10 um pfet gave +0.39, +0.53 and -0.39 mV (0.54, 0.76 and 0.48 LSB). The dummy
changes the switch's structure and needs its own term in the model, so it is left for
a later change.

Runs
----

- Sizing, deck comparison: ``bin/blest size sky130 th`` and ``tclsh tests/charge.test``
  at commit 880cc98.
- Schematic pedestal: ``signoff sim ... pedestal --schematic`` at b39afa0.
- Extracted pedestal: ``signoff run signoff/th-sky130.toml`` at 880cc98 on 2 cores
  (the run named in The floorplan, Runs).
