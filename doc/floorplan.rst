The floorplan
=============

``layout/th_pingpong.tcl`` draws the block in Magic from the sizing record. The hold
capacitor array lies along the bottom, and five device rows stand over it. Each row has
a channel of horizontal metal2 tracks above it, and each device pin rises to its
track on a metal3 stub. From the array up:

.. list-table::
   :header-rows: 1

   * - row
     - type
     - contents
     - sensitive nets
   * - array
     - MIM
     - the hold units of both channels (24 with sizing G) in BAAB columns, in a ring of
       dummy units
     - ``ga``, ``gb``, ``vh_a``, ``vh_b``
   * - 1
     - n
     - follower sinks and their diodes, the nfets of every pass gate
     - ``vh``, ``g``, ``iin``
   * - 2
     - n
     - followers, second-stage drivers, first-stage mirrors, boost devices, Miller
       capacitors
     - ``vh``
   * - 3
     - p
     - the pfets of every pass gate, second-stage loads, integrator pairs and tails,
       sink legs
     - ``g``, ``vh``, ``iin``
   * - 4
     - p
     - Gmf tails and pair, bias pfets, clock pfets
     - ``iin``
   * - 5
     - n
     - Gmf mirror and degeneration resistor, bias nfets and pedestal sink, clock nfets
     - ``iin``

The integrator's n and p rows meet at the well edge, which keeps ``o1`` and ``o2``
within two channels. ``ga``, ``gb``, ``vh_a`` and ``vh_b`` stay in the array's channel and
the three channels above it, and ``iin`` in rows 1 to 5 between the switches and Gmf.

Routing
-------

Only ``vdd`` and ``vss`` keep trunks at the left edge, where the row taps meet them. Every
other net found in more than one channel joins each pair of neighbouring channels
with a metal4 spine over the rows between them. A spine stands on one of the net's own
stubs, the one nearest the middle of the net's pins in the two channels, so only its
other end needs a place clear of the stubs there, and it never crosses a Miller
capacitor, whose top plate rises on metal4. The sensitive nets are placed first.

Two rules keep the sensitive nets quiet and alike:

- A clock phase (``clk``, ``trk_*`` and the generator's own nets) never takes a track
  beside a track of ``iin``, ``ga``, ``gb``, ``vh_a`` or ``vh_b``.
- Rows interleave the two channels ABBA, which leaves channel A outside. The hold array
  and the integrator pair are drawn BAAB instead, which evens out the wire on the two
  channels.

Figures
-------

The bounding box is 140.2 x 167.5 um in Magic and 23563 um2 by signoff's measure,
against 34596 um2 before and the 30000 um2 stretch row. DRC and LVS are clean.

Capacitance on the sensitive nets, from ``bin/blest caps`` on the RC-extracted netlist
(``build/signoff/th-sky130/netlists/th_pingpong.spice``) of two runs: before, the CI
run on a clean clone of commit a48d1c7; after, ``signoff run signoff/th-sky130.toml``
at commit 880cc98. Each total counts every extracted capacitor on the net, to ground
and to other nets, but not the MIM devices.

.. list-table::
   :header-rows: 1

   * - net or pair
     - before
     - after
   * - ``iin``
     - 142.0 fF
     - 137.1 fF
   * - ``ga``
     - 231.1 fF
     - 207.4 fF
   * - ``gb``
     - 239.7 fF
     - 207.8 fF
   * - ``vh_a``
     - 377.9 fF
     - 321.2 fF
   * - ``vh_b``
     - 382.7 fF
     - 321.9 fF
   * - ``ga`` to ``gb``
     - 34.35 fF
     - 5.28 fF
   * - ``vh_a`` to ``vh_b``
     - 70.45 fF
     - 12.39 fF
   * - ``iin`` to ``ga``
     - 6.62 fF
     - 9.50 fF
   * - ``iin`` to ``gb``
     - 9.77 fF
     - 9.10 fF

About 120 fF of each ``g`` total and of each ``vh`` total is the coupling between the two
(``ga`` to ``vh_a`` 121.8 fF and ``gb`` to ``vh_b`` 124.1 fF in the CI run of 9000da2, the same
layout), which lies in parallel with the hold capacitor. The two channels now
differ by 0.4 fF on ``g`` and 0.7 fF on ``vh``. The largest couplings that are left on the
integrator inputs are to the channel's own pfet gate line (``ga`` to ``trk_a_n`` 1.7 fF,
``gb`` to ``trk_b_n`` 2.4 fF, most of it inside the 40 um pfet), which the pedestal
bench sees. Before, ``ga`` also had 15.4 fF to ``fb`` and ``iin`` 17.5 fF to ``out``, both
from the trunk bundle.

The wiring allowances in the sizing spec (``wiring_pf``: ``iin`` 0.15, ``g`` 0.19, ``vh``
0.32, ``o1`` 0.09 and ``o2`` 0.05 pF) were left as they were. The new extraction gives
137, 207, 321, 72 and 42 fF.
