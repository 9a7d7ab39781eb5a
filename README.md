# Blest

Blest sizes current-mode sampling front ends from their specification. Its first design is the ping-pong track-and-hold of *Design of a Low-Voltage and High-Speed Pipelined A/D Converter Using Current-Mode Signals* (section III.1), drawn on SKY130.

## The track-and-hold

Two integrators work in ping-pong around one degenerated feedback transconductor (Gmf). The input current and the Gmf current meet at the summing node `iin`, and a CMOS steering switch sends the error current into the integrator that tracks. Its follower output drives Gmf, so the loop never opens. The other integrator holds its last value on its hold capacitor and drives `out`. Its held output still follows the input current a little. An input step during the hold moves it in the step's direction, by several LSB for a full-scale step, mostly through the vss wiring that the input current shares with the `vri` and `vrg` references. Each clock edge swaps the roles, so the block samples twice per clock period (40 MS/s at a 20 MHz clock).

The held voltage is Iin / Gmf and the track bandwidth is Gmf / (2 pi C). The bandwidth row is read at mid scale (128 uA). The bandwidth falls toward full scale, and at fast_hot it is under the row's limit at 256 uA. Gmf is shared, so the two channels have the same gain by construction.

| port | direction | meaning |
|---|---|---|
| iin | input | signal current, 0 to 256 uA into the summing node |
| iref | input | 20 uA bias reference current |
| out | output | held voltage of the channel in hold |
| clk | input | 20 MHz clock, channel A tracks while it is high |
| vdd | supply | 1.8 V |
| vss | ground | |

The nets `vh_a`, `vh_b` (follower outputs), `ga`, `gb` (integrator inputs) and `trk_a`, `trk_b`, `trk_a_n`, `trk_b_n` (the switches' gate lines) are labelled in the layout's top cell, so that benches can probe them after extraction.

Blocks of the SKY130 cell:

- Gmf: pfet_01v8_lvt pair with split tails and a res_high_po_1p41 degeneration resistor, nfet_01v8_lvt mirror load.
- Integrators: two-stage Miller amplifiers. A pfet_01v8_lvt pair against `vri` with an nfet_01v8_lvt mirror load drives an nfet common-source stage with a pfet current-source load, which drives an nfet_01v8_lvt source follower with a constant 280 uA sink. Each integrator biases its own sink from a 10 uA leg into a low-density nfet_01v8 diode, so the sink saturates near 0.1 V. A MIM Miller capacitor in series with a res_high_po_1p41 nulling resistor runs from the follower output back to the first-stage output, and the MIM hold capacitor from the follower output back to the gain-stage input. A regular-threshold nfet on the first-stage output adds sink current only in large steps.
- Bias: every branch and the 128 uA pedestal sink mirror `iref`. The references `vri` (virtual ground) and `vrg` (Gmf reference) come from diode-connected nfet_01v8_lvt devices on mirrored currents.
- Steering, feedback-select and output-select pass gates, and a NOR-based non-overlapping clock generator. The steering switch's nfet and pfet widths are the sizer's, for the smallest worst-corner charge on the integrator input (see The hold switch in doc/).

The layout puts the hold capacitor array under five device rows that fill its width. Apart from the supply trunks at the left edge, a net that spans rows rises on metal4 spines between neighbouring channels, so `iin`, `ga`, `gb`, `vh_a` and `vh_b` stay near the array and the switches (see The floorplan in doc/).

## Set-up

The project needs these tools on PATH: `tclsh` 8.6 with tcllib, `ngspice`, `magic`, `netgen`, `make`, and `signoff`, the sign-off command of this machine. The SKY130 kit is read from `$PDK_ROOT/sky130A`.

    make          # sweeps the devices, sizes, writes the netlist and benches, draws the layout
    make check    # the build above, the wiring record's digest, the tests, signoff run on every configuration, the pending list
    make wiring KIT=sky130   # sizes, draws and extracts until the sizing settles, and rewrites the wiring record

`make check` is what CI runs (`.ci/run`). Only a sign-off run whose last line is SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, the verdict is SIGNOFF OPEN at best.

## Flow

    spec/th.tcl + blest/kit/sky130.tcl + design/sky130/th_pingpong.wiring.tcl
      -> bin/blest sweep sky130        device and mismatch tables in build/sky130/tables
      -> bin/blest size sky130 th      design/sky130/th_pingpong.tcl and th_pingpong.report
      -> bin/blest netlist sky130 th   design/sky130/th_pingpong.spice
      -> bin/blest decks sky130        benches/sky130/{ac,step,supply,loop,summing,pedestal,hold,offset,nonoverlap}.sp
      -> layout/th_pingpong.tcl        build/sky130/th_pingpong.gds (Magic, batch)
      -> signoff run signoff/th-sky130.toml
    make wiring KIT=sky130: size, netlist, layout, signoff extract, bin/blest wiring, size again (at most 3 rounds)

The sizer reads the wiring record `design/sky130/th_pingpong.wiring.tcl`, written by `make wiring KIT=sky130` (`bin/blest rewire sky130`) from the RC extraction that `signoff extract` makes of the drawn layout: per-net capacitance to ground, the couplings between named nets and the resistance between named pins (the follower to the hold capacitor, the Miller capacitor, the switch taps and the sink; the hold capacitor plates to the pair gate; the degeneration resistor to the pair sources), rounded to 1 fF and 1 ohm, with the SHA-256 digests of the sizing record whose layout it read and of the layout scripts that drew it (`layout/th_pingpong.tcl` and the kit's `layout/kit/sky130.tcl`). `make wiring` sizes, draws, extracts and sizes again, at most three rounds, until the sizing record no longer changes, and records the rounds in the file; a drawn sizing that still meets every margin with the wiring of its own extraction is kept. `make check-wiring` (part of `make check`) fails when the record's digest is not that of the sizing record that `make size` has just written, or its layout digest not that of the layout scripts. A kit with no extraction yet starts from its allowance file (`th_pingpong.allowance.tcl`, estimates).

The sizer's loop model is a small-signal network of each integrator with its junctions, gate capacitances, the recorded wiring (couplings kept as couplings) and the `vh` wire resistance, broken by double injection as the benches are. It chooses the split of the integrator current between the input tail and the second stage, the nulling resistor and Cc for at least 60 deg of hold margin and 6 dB of hold gain margin in the model at every corner, then simulates the hold loop (the hold bench below) on the schematic with the recorded wiring as lumped elements, and sizes again, with the model's bounds raised at each corner by what the model read over that simulation, until the simulation keeps 61 deg (`hold_design_deg`) and 6 dB (`hold_gain_margin_db`). Hold units and the steering switch are chosen for 62 deg of track-loop margin in the model (`track_design_deg`), because the model reads that loop about 1 deg high at fast_hot; the rows themselves stay at 60 deg. The degeneration resistor is shortened by the recorded wiring to the pair sources.

The sizing record, the netlist, the report and the benches are generated and committed. The sizing report gives, per corner, the headroom stack, the integrator's gain and own poles, both loops' crossover and margin, the predicted Gmf and track bandwidth (with and without the wiring of the last extraction), the supply current, the summing node's resistance at 0, 128 and 256 uA and the switch charge. Each names the command that wrote it in its first line.

The report ends with the matching budget at tt. `bin/blest sweep` fits Pelgrom coefficients to fixed-seed samples of the kit's mismatch model (`build/KIT/tables/mismatch.tcl`), and the sizer moves the gate of each of channel A's own devices by 5 mV in a copy of the schematic and reads the offset of the two channels' tracked values at mid scale. Each device's part is its sensitivity times its mismatch at its gm/ID, the steering switch's part is its channel charge, and the table gives the predicted sigma against `offset_random` and the integrator term as the product of its two factors (see The summing node in doc/).

The loop bench is a command bench: signoff runs `bin/blest loop sky130` at every corner, which cuts the extracted (or schematic) netlist at the Gmf gate, inserts a series AC source there, and prints the integrator gain (`gain_db`) and the track-loop phase margin (`phase_margin_deg`). The sign-off configuration extracts the block with wire resistance (`parasitics = "rc"`).

The hold bench, `bin/blest hold sky130`, is a command bench too. It breaks each channel's hold loop (the integrator closed on its own hold capacitor) at its integrator pair gate by double injection: the pair gates move to a new node, a series voltage source joins it to `g` and a current source drives it, and T = (Tv Ti - 1) / (Tv + Ti + 2). The clock is static, so one channel holds. A 1 Gohm resistor across each hold capacitor, in series with a DC source, sets the held channel's level to the tracked `vh` at 0, 128 and 256 uA, so the held channel is measured at the bottom, middle and top of its range. It prints `margin_deg` and `crossover_mhz`, the worst of the six runs, and each run's gain margin.

The pedestal bench, `bin/blest pedestal sky130`, is a command bench too. It runs one transient with the clock running at each input level (0, 128 and 256 uA) and reads each channel's follower output where its track-to-hold edge of the second clock period starts and again 20 ns later. The held minus the tracked value, in the channel's own LSB (its tracked range from 0 to 256 uA over 256), is the pedestal.

| figure | meaning |
|---|---|
| pedestal_lsb | largest pedestal magnitude over both channels and the three levels |
| pedestal_spread_lsb | largest change of one channel's pedestal over the three levels |
| pedestal_mismatch_lsb | channel A minus channel B at 128 uA, signed |

The summing bench, `bin/blest summing sky130`, is a command bench too. It cuts the netlist at the Gmf gate as the loop bench does, but joins each moved gate to its piece of `fb` through 1e9 H and grounds it through 1 F. The loop then sets the operating point, and the Gmf gate is at AC ground. With each channel tracking in turn at 0 and 256 uA, the ends of the input range (each run is an operating point of the whole extracted block, so the middle is left out), a 1 A AC current into `iin` reads its impedance Z from 100 Hz to 1 kHz. The resistance is 1 / Re(1 / Z) at 100 Hz, because the integrator behind the closed steering switch adds a capacitive part that |Z| would count. A run fails when its reading at 316 Hz is more than 5 % away. Only the held channel has 1 Gohm across its hold capacitor, because the tracking channel takes its operating point from the loop. The bench prints each run's resistance, the channel and level of the least, and `resistance_kohm`, the least of the four runs, which the row `summing_resistance` holds to at least 30 kohm at every corner.

Two more commands check the sizer and the layout outside sign-off. `bin/blest charge sky130` simulates the sized steering switch alone at every corner and compares the charge it leaves on a capacitor of the hold value with the sizer's model. `tests/charge.test` runs it on the sizing's switch, where the two agree within a factor of 1.5, and on an earlier switch whose halves nearly cancel at fast_hot, where the model misses: that case expects the miss and is listed as one (see The hold switch in doc/). `bin/blest caps NETLIST` sums the extracted capacitance on `iin`, `ga`, `gb`, `vh_a` and `vh_b` and the couplings between the two channels, and prints the clock table: each clock net's coupling to each analog net, channel A beside channel B (see The floorplan and Channel matching in doc/).

The offset bench holds the input at 128 uA for three clock periods and reads `out`, which follows the holding channel, late in each hold phase: `offset_lsb` is channel A minus channel B (signed, in the LSB of a DC sweep of the input) and `offset_abs_lsb` its magnitude. The rows `offset_systematic` (0.3 LSB at every corner) and `offset_random` (0.7 LSB at 3 sigma over 30 mismatch samples at tt) split the specification's offset as the plan does. The nonoverlap bench prints the least gap, at either clock edge, from the last switch gate of the channel going to hold turning off to the first of the other channel turning on (half-supply crossings); the row `nonoverlap` asks for 100 ps. `tests/decks.test` runs both decks on ideal stand-ins with known offsets and edges.

| folder | contents |
|---|---|
| blest/ | the Tcl package: kit entries, sweeps and tables, sizer, netlist and bench writers |
| spec/ | the specification as the sizer reads it |
| design/ | sizing records, reports and netlists per kit |
| benches/ | ngspice benches per kit |
| layout/ | Magic floorplan and kit procedures |
| signoff/ | sign-off configurations, locked limits and the pending list |
| tests/ | tcltest suites (`make test`) and their hand-made inputs |
| doc/ | design review and run records |
