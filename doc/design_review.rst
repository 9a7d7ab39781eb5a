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
       sizing report; the bandwidth and settling rows at slow_cold.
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
     - The follower's class-AB sink is mirrored from the gain-stage diode with a ratio
       that the sizer picks so the quiescent current (300 uA) is above the 256 uA peak.
       The window allows the follower to source quiescent plus peak current.
     - size-2.7 and size-2.8; the step bench runs both directions on both channels at
       every corner.
   * - R7
     - Hold-state PSRR is below 40 dB with a single common-source stage.
     - serious
     - Not met yet. The gain stage is differential but has a simple nfet mirror load,
       and its DC gain is about 16 on the schematic.
     - The psrr bench comes with issue 3; the row is in ``signoff/pending``.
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

Found while building
--------------------

- ``pfet_01v8_lvt`` has a threshold of about 0.03 V at L = 0.35 um and 0.18 V at
  L = 0.5 um at fast_hot (0.34 V and 0.48 V at tt). The integrator pair leaves saturation
  at the top of the window there, so the upper edge of the window is taken from the
  follower and Gmf headroom, and settling at fast_hot is the worst of the three corners.
- A resistive divider for ``vrg`` (about 24 kohm Thevenin) was kicked by the Gmf pair's
  gate charge at every feedback swap and recovered in tens of nanoseconds, which gave
  2 to 8 LSB of settling error. A diode-connected nfet_01v8_lvt on a mirrored 20 uA
  replaced it.
- The bandwidth row reads more than 300 MHz because of the feed-forward path through
  the hold capacitor into the follower's output resistance. The loop itself sits near
  140 to 170 MHz (sizing report). Settling is the row that shows the loop.
- After extraction the settling error grows to 0.45, 0.95 and 1.19 LSB at slow_cold,
  tt and fast_hot (commit b91374a, run recorded in Sign-off time), against 0.03 to
  0.23 LSB on the schematic. The extracted netlist showed 30 fF between ``ga`` and
  ``gb`` and 49 fF between ``vh_a`` and ``vh_b``. A routing trial that cut these to
  0.7 fF and 5.8 fF, with shield tracks and a fixed trunk order, made the error worse
  (1.10 LSB at tt and 1.99 LSB at fast_hot, ``signoff sim signoff/th-sky130.toml step``
  on the trial layout), so channel coupling is not the main cause and the trial was not
  kept. The row stays in ``signoff/pending`` with its figure.
- The five faults of the specification (halve_gmf_bandwidth, halve_gmf_settling,
  fast_table, swap_hold_caps, no_guard_ring) and the droop and logic_noise benches are
  not built yet. They cannot stand in ``signoff/pending``, because sign-off fails a row
  under which nothing fails and the lock refuses rows that are not narrowings of the
  locked list. They are listed here until the issues that build them.
- The plan asks for cascoded bias mirrors. The first cut has simple mirrors.
