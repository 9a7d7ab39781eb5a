Sign-off time
=============

CI has 2 cores, and the plan's budget for a whole CI run is 60 minutes. We time one
whole extracted sign-off of the SKY130 track-and-hold on 2 cores before the bench
lengths are fixed. ``make signoff`` prints the duration of every sign-off run, so CI's
log carries the same figure for each run.

Recorded run
------------

The run was made in a fresh clone of commit b91374a, after ``make`` had built the
tables, the sizing, the netlist and the layout::

    taskset -c 0,1 make all
    taskset -c 0,1 signoff run signoff/th-sky130.toml

.. list-table::
   :header-rows: 1

   * - part
     - time
   * - drc, lvs and pex
     - 12 s
   * - spec (ac, step and supply at tt, slow_cold and fast_hot, extracted)
     - 695 s
   * - whole run
     - 695 s (11.6 minutes)

The step bench dominates (four copies of the block, 20 ps step, 199 ns). The lock check
read N/A in that clone, because the clone has no ``../shared/lock`` beside it. The
three benches of issue 3 and the 30-sample offset run will add to this, so their
transients are set from this figure.

Results of the recorded run
---------------------------

.. list-table::
   :header-rows: 1

   * - corner
     - bw_mhz
     - settle_lsb
     - idd_ma
     - lsb_mv
   * - slow_cold
     - 326.7
     - 0.452
     - 1.522
     - 0.826
   * - tt
     - 327.1
     - 0.947
     - 1.678
     - 0.802
   * - fast_hot
     - 233.7
     - 1.187
     - 1.776
     - 0.898
