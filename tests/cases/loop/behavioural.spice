* th_pingpong stand-in: an ideal integrator with one extra pole in the track loop
* T(s) = gm / (s C) / (1 + s R Cp) with gm / (2 pi C) = 100 MHz and 1 / (2 pi R Cp) = 200 MHz.
* With x = fc / 200 MHz, |T| = 1 where x^2 (1 + x^2) = 1/4, so x = 0.45509, fc = 91.02 MHz
* and the phase margin is 90 - atan(x) = 65.53 deg.  The integrator gain g to vh is 1e4 (80 dB).
* The switches are B sources of 1 ohm when on, because ngspice's sw is open in .ac.

.subckt th_pingpong iin iref out clk vdd vss
gmf 0 iin fb vss 6.283185e-4
bsa iin ga i = v(iin, ga) * (1e-12 + v(clk) / 1.8)
bsb iin gb i = v(iin, gb) * (1e-12 + (1.8 - v(clk)) / 1.8)
ea vh_a vss ga vss -1e4
eb vh_b vss gb vss -1e4
ca ga vh_a 1p
cb gb vh_b 1p
bfa vh_a pa i = v(vh_a, pa) * (1e-12 + v(clk) / 1.8)
bfb vh_b pb i = v(vh_b, pb) * (1e-12 + (1.8 - v(clk)) / 1.8)
rpa pa fb 999
rpb pb fb 999
cfb fb vss 0.7957747p
riref iref vss 10k
rout out vss 10k
.ends th_pingpong
