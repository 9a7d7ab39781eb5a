* th_pingpong track loop, small closed-loop step at mid scale, clock static high
* Cross-check of the loop bench, not run in CI.  The models and the cell come from the
* folder of the last "signoff sim signoff/th-sky130.toml loop --schematic --corner tt";
* run it from a scratch folder with "ngspice -b /path/to/tests/cases/loop/overshoot.sp".
.include ../../../build/signoff/th-sky130.sim.loop/spec/loop/tt/header.spice
.include ../../../build/signoff/th-sky130.sim.loop/spec/loop/tt/cells.spice
xdut iin iref out clk vdd 0 th_pingpong
vdd vdd 0 {vdd}
iref vdd iref 20u
csource iin 0 0.2p
cload out 0 0.25p
iin 0 iin pwl(0 128u 20n 128u 20.01n 132u)
vclk clk 0 dc {vdd}

.control
tran 2p 80n
meas tran start_a find v(xdut.vh_a) at=19.9n
meas tran final_a find v(xdut.vh_a) at=80n
meas tran high_a max v(xdut.vh_a) from=20n to=80n
meas tran low_a min v(xdut.vh_a) from=20n to=80n
meas tran start_fb find v(xdut.fb) at=19.9n
meas tran final_fb find v(xdut.fb) at=80n
meas tran high_fb max v(xdut.fb) from=20n to=80n
meas tran low_fb min v(xdut.fb) from=20n to=80n

* overshoot past the final value, in the direction of the step
let overshoot_a = (high_a - final_a) / (final_a - start_a)
if final_a < start_a
  let overshoot_a = (low_a - final_a) / (final_a - start_a)
end
let overshoot_fb = (high_fb - final_fb) / (final_fb - start_fb)
if final_fb < start_fb
  let overshoot_fb = (low_fb - final_fb) / (final_fb - start_fb)
end

* second-order loop: damping from the overshoot, then the phase margin
let log_a = ln(overshoot_a)
let zeta_a = -log_a / sqrt(pi * pi + log_a * log_a)
let pm_a_deg = atan(2 * zeta_a / sqrt(sqrt(1 + 4 * zeta_a^4) - 2 * zeta_a^2)) * 180 / pi
let log_fb = ln(overshoot_fb)
let zeta_fb = -log_fb / sqrt(pi * pi + log_fb * log_fb)
let pm_fb_deg = atan(2 * zeta_fb / sqrt(sqrt(1 + 4 * zeta_fb^4) - 2 * zeta_fb^2)) * 180 / pi
let step_mv = (final_a - start_a) * 1e3
print step_mv overshoot_a zeta_a pm_a_deg
print overshoot_fb zeta_fb pm_fb_deg
.endc
.end
