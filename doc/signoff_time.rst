Sign-off time
=============

CI has 2 cores, and the plan's budget for a whole CI run is 60 minutes. We time one
whole extracted sign-off of the SKY130 track-and-hold on 2 cores before the bench
lengths are fixed. ``make signoff`` prints the duration of every sign-off run, so CI's
log carries the same figure for each run.

Recorded run
------------

The run was made in the working tree at commit 477927a (the two-stage integrator,
eleven hold units, Cc 10.5 um, ``parasitics = "rc"``), after ``make all`` had built the
tables, the sizing, the netlist and the layout::

    make all
    taskset -c 0,1 signoff run signoff/th-sky130.toml

Schematic simulations and ngspice probes ran on the other six cores at the same time,
so the figure may read a little high against an idle machine.

.. list-table::
   :header-rows: 1

   * - part
     - time
   * - lock, lvs, drc and pex (RC)
     - 30 s
   * - spec (ac, step, supply and the loop command at tt, slow_cold and fast_hot,
       extracted with wire resistance)
     - 1981 s
   * - whole run
     - 2011 s (33.5 minutes)

The first cut's C-only run took 695 s. Wire resistance multiplies the extracted
netlist's nodes; ``[spice] options = "klu"`` keeps its operating point at about 10 s
(206 s with the default solver), and the step and supply transients use a 100 ps
maximum step (20 ps before), which moved the schematic's settling figures by under
0.05 LSB. The three benches of issue 3 and the 30-sample offset run will add to this,
so their transients are set from this figure.

Results of the recorded run
---------------------------

.. list-table::
   :header-rows: 1

   * - corner
     - bw_mhz
     - settle_lsb
     - idd_ma
     - gain_db
     - phase_margin_deg
   * - tt
     - 363.3
     - 212.9
     - 1.694
     - 56.1
     - 66.1
   * - slow_cold
     - 134.2
     - 150.7
     - 1.538
     - 43.6
     - 65.3
   * - fast_hot
     - 316.0
     - 7.49
     - 1.840
     - 53.0
     - 62.4

The layout's bounding box is 34596 um2. Why settling fails is in The integrator
amplifier, Settling after extraction.

CI on a clean clone
-------------------

``HOME=$(mktemp -d) taskset -c 0,1 .ci/run`` in a fresh clone of commit 94b76d3 (the
same design) took 2028 s for ``make check`` (33.8 minutes; the sign-off run 1964 s) and
ended SIGNOFF OPEN with every failing row on the pending list. Its figures:

.. list-table::
   :header-rows: 1

   * - corner
     - bw_mhz
     - settle_lsb
     - idd_ma
     - gain_db
     - phase_margin_deg
   * - tt
     - 362.4
     - 208.2
     - 1.694
     - 56.1
     - 66.2
   * - slow_cold
     - 134.7
     - 148.8
     - 1.538
     - 43.6
     - 65.4
   * - fast_hot
     - 315.5
     - 7.16
     - 1.840
     - 53.0
     - 62.4

The two extractions of the same layout split the RC network of some nets differently
(the terminal numbering of ``vh_a`` differs between the two netlists), which moves the
small-signal figures by under 0.5 % and the settling figures, which come from a
large-signal oscillation, by 1 to 5 %.

With the compact floorplan
--------------------------

``signoff run signoff/th-sky130.toml`` at commit 880cc98, on 2 cores (``taskset -c 2,3``),
after ``make all`` in a clean clone, took 997 s. A second sign-off ran on two other cores
at the same time. The pedestal bench (three transients of 121 ns per corner) is part of
that run. The extracted netlist is smaller than before (the floorplan has no trunk
bundle), and the step bench no longer spends its time in a large oscillation, so the
whole run is shorter than the recorded one above even with the new bench.

With the hold bench
-------------------

Issue 14 added the hold bench (six ac runs a corner on the extracted netlist) and the
pedestal bench was already in. The four sign-off runs of that issue on 8 cores took
532 to 569 s for the spec group and 51 to 61 core-minutes in all (``time signoff run
signoff/th-sky130.toml`` on the working tree of the issue); the step bench alone is
about 13 minutes of one thread a corner. CI's 2-core figure is printed by ``make
signoff`` and given in the closing note of issue 14.


With the offset and nonoverlap benches
--------------------------------------

Issue 15 added the offset bench (a DC sweep and a 149 ns transient, at three corners
and on 30 mismatch samples at tt) and the nonoverlap bench (a 55 ns transient a
corner). To keep CI inside its hour, the supply bench now averages two clock periods
after one of start-up instead of four (the current is periodic by then), and the
nonoverlap bench steps at 100 ps instead of 20 ps (under 7 ps on its gaps). Core
seconds per bench of the working-tree sign-off of issue 15 on 8 cores (first to last
file of each run folder, summed over corners and samples, with the machine fully
loaded): offset 1894 (33 runs), step 1462, hold 601, supply 569, pedestal 382, loop 150,
nonoverlap 126 and ac 61, 5245 in all against about 3700 before the issue. CI's clean
clone of commit 68b063c took 2601 s for the sign-off run and 2732 s for ``make
check`` on 2 cores, with a second CI run and three ngspice probes on the other cores.
The offset samples are the largest part; issue 17's time table has to fit them and
its own benches into 25 minutes.

With the summing bench
----------------------

Issue 22 added the summing bench: two AC runs a channel at each corner, each an
operating point of the whole extracted block (26 s on one idle core at tt). With the
middle level as well, its 18 runs took 105 to 164 s of wall time a corner in the
working-tree sign-off on 8 cores (13.5 minutes in all, the machine fully loaded), so
the bench reads the two ends of the range only, 12 runs. The sweep's mismatch decks add
4 to 6 s and the sizer's matching budget (19 operating-point runs on the schematic)
about 7 s.

