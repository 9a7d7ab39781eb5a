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

These rules keep the sensitive nets quiet and alike:

- A clock net (``clk``, ``trk_*`` and the generator's own nets) never takes a track
  beside a track of an analog net (any net but another clock net, ``vdd`` and
  ``vss``), and a clock spine stands at least three spine pitches (2.7 um) from an
  analog spine whose channels overlap its own. Before issue 15 the rule kept clock
  tracks off ``iin``, ``ga``, ``gb``, ``vh_a`` and ``vh_b`` only.
- The clock nets take the lowest tracks of each channel, so their stubs from the row
  below are short where they stand beside the analog stubs of the same switch.
- 4 um of empty row separate the bias devices from the clock generator in rows 4 and 5,
  and the generator's inverters alternate between the channels, so that each
  channel's gate lines stand as far from the bias devices as the other's.
- The switches of channel A stand left of the middle of row 1 and row 3 and those of B
  right of it, mirrored (gate stub on the left), with the two steering switches facing
  each other on ``iin``.
- Rows interleave the two channels ABBA, which leaves channel A outside. The hold array
  and the integrator pair are drawn BAAB instead, which evens out the wire on the two
  channels.

Why each of the clock rules is there, with the offset each step removed, is in Channel
matching (Systematic offset after extraction).

Figures
-------

The bounding box was 140.2 x 167.5 um in Magic and 23563 um2 by signoff's measure at
commit 880cc98, against 34596 um2 before and the 30000 um2 stretch row. With sizing G
(twelve hold units) and the clock rules of issue 15 it is 25714 um2 by signoff's
measure. DRC and LVS are clean.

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

On the layout of issue 15 (the sign-off run named in Channel matching, Runs) the same
command gives ``iin`` 141.9 fF, ``ga`` 215.4, ``gb`` 219.2, ``vh_a`` 323.0 and ``vh_b``
330.1 fF; ``ga`` to ``gb`` 3.83, ``vh_a`` to ``vh_b`` 13.36, ``iin`` to ``ga`` 13.64 and
``iin`` to ``gb`` 9.56 fF.

Clock couplings
---------------

``bin/blest caps`` also prints each clock net's coupling to each analog net, channel A
beside channel B: ``own_a`` is A's clock net to A's analog net, ``own_b`` B's to B's,
``cross_a`` A's clock net to B's analog net and ``cross_b`` B's to A's; a net both
channels share has no cross column, and rows under 0.05 fF are left out. The
generator's ``clk_n`` stands beside ``clk``, which feeds B's NOR as ``clk_n`` feeds A's.
The table of the signed-off layout of issue 15 (fF, ``bin/blest caps`` on that run's
``build/signoff/th-sky130/netlists/th_pingpong.spice``)::

    clock A / B            analog A / B         own_a   own_b  cross_a  cross_b
    trk_a / trk_b          ga / gb               0.39    0.40     0.08     0.01
    trk_a / trk_b          vh_a / vh_b           1.01    0.74     0.73     0.96
    trk_a / trk_b          xia_sb / xib_sb       0.06    0.03     1.21     0.26
    trk_a / trk_b          iin                   0.64    0.58        -        -
    trk_a / trk_b          fb                    0.69    0.62        -        -
    trk_a / trk_b          out                   0.52    0.51        -        -
    trk_a / trk_b          vbp                   0.05    0.00        -        -
    trk_a_n / trk_b_n      ga / gb               1.80    1.99     0.12     0.23
    trk_a_n / trk_b_n      vh_a / vh_b           1.04    1.00     1.13     1.12
    trk_a_n / trk_b_n      xia_s / xib_s         0.00    0.34     0.03     0.32
    trk_a_n / trk_b_n      xia_d / xib_d         0.11    0.17     0.00     0.18
    trk_a_n / trk_b_n      xia_o1 / xib_o1       0.12    0.17     0.06     0.17
    trk_a_n / trk_b_n      xia_o2 / xib_o2       0.12    0.14     0.26     0.13
    trk_a_n / trk_b_n      iin                   2.55    2.52        -        -
    trk_a_n / trk_b_n      fb                    1.10    0.76        -        -
    trk_a_n / trk_b_n      out                   0.32    0.35        -        -
    trk_a_n / trk_b_n      xgmf_dd               0.30    0.00        -        -
    trk_a_n / trk_b_n      xgmf_s1               0.45    0.00        -        -
    trk_a_n / trk_b_n      xgmf_s2               0.18    0.00        -        -
    trk_a_n / trk_b_n      vri                   0.46    0.42        -        -
    trk_a_n / trk_b_n      vrg                   0.46    0.12        -        -
    trk_a_n / trk_b_n      vbp                   0.76    0.46        -        -
    trk_a_n / trk_b_n      iref                  0.02    0.13        -        -
    xclk_a1 / xclk_b1      vbp                   0.12    0.00        -        -

The largest couplings left are each channel's pfet gate line to its own ``g`` (1.80 and
1.99 fF, most of it inside the 40 um pfet) and to ``iin`` (2.55 and 2.52 fF), which
the two channels share alike. Before issue 15 the pfet gate line of A had 3.85 fF to
Gmf's mirror diode and the one of B 3.87 fF to Gmf's source ``s2`` (Channel matching).
