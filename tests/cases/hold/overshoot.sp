* th_pingpong hold loop, small step in series with the held integrator's pair gate, clock static low
* Cross-check of the hold bench, not run in CI.  The models and the broken cell come from the
* folder of the last "signoff sim signoff/th-sky130.toml hold --schematic --corner tt"; run it
* from a scratch folder with "ngspice -b /path/to/tests/cases/hold/overshoot.sp".
* Up to the crossover the step in vbreak_a reaches vh_a as -(C + Cp) / C times T / (1 + T), Cp
* being what stays on ga, and the overshoot gives the margin of a second-order loop.  A charge
* step into ga was tried first, but it couples through the hold capacitor and the follower
* straight onto vh_a within 0.4 ns and hides the overshoot.
.include ../../../build/signoff/th-sky130.sim.hold/spec/hold/tt/header.spice
.include ../../../build/signoff/th-sky130.sim.hold/spec/hold/tt/th_pingpong.hold.spice
xdut iin iref out clk vdd 0 th_pingpong
vdd vdd 0 {vdd}
iref vdd iref 20u
csource iin 0 0.2p
cload out 0 0.25p
iin 0 iin dc 128u
vclk clk 0 dc 0
vbreak_a xdut.hold_ga xdut.ga pwl(0 0 20n 0 20.01n 1m)
vbreak_b xdut.hold_gb xdut.gb dc 0
* held level set as in the hold bench
rheld_a xdut.vh_a held_a 1e9
vheld_a held_a xdut.ga dc 0
* a step of about 1 mV needs a tighter tolerance than the default 1e-3 of 0.43 V
.option reltol=1e-6

.control
op
let target = v(xdut.vh_b)
let source = target - v(xdut.vri)
set target = "$&target"
set source = "$&source"
alter vheld_a dc = $source
repeat 2
  op
  let source = $source + $target - v(xdut.vh_a)
  set source = "$&source"
  alter vheld_a dc = $source
end

tran 1p 80n
meas tran start_a find v(xdut.vh_a) at=19.9n
meas tran final_a find v(xdut.vh_a) at=80n
meas tran high_a max v(xdut.vh_a) from=20n to=80n
meas tran low_a min v(xdut.vh_a) from=20n to=80n

* overshoot past the final value, in the direction of the step
let overshoot_a = (high_a - final_a) / (final_a - start_a)
if final_a < start_a
  let overshoot_a = (low_a - final_a) / (final_a - start_a)
end

* second-order loop: damping from the overshoot, then the phase margin
let log_a = ln(overshoot_a)
let zeta_a = -log_a / sqrt(pi * pi + log_a * log_a)
let pm_a_deg = atan(2 * zeta_a / sqrt(sqrt(1 + 4 * zeta_a^4) - 2 * zeta_a^2)) * 180 / pi
let step_mv = (final_a - start_a) * 1e3
print start_a step_mv overshoot_a zeta_a pm_a_deg
.endc
.end
