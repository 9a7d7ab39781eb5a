* th_pingpong stand-in: a summing node of known resistance behind an ideal track loop
* iin sees @RESISTANCE@ ohm to the DC source vsum, and bsum adds @EXTRA_A@ S while channel A
* tracks and @EXTRA_B@ S while B tracks.  Each integrator is an amplifier of gain -1e4 with
* 2 pF from g to vh, so its input is 20 nF, about 80 kohm of pure reactance at 100 Hz.
* The switches are B sources of 1 ohm when on, because ngspice's sw is open in .ac.

.subckt th_pingpong iin iref out clk vdd vss
gmf 0 iin fb vss 1e-3
rsum iin vsum @RESISTANCE@
bsum iin vsum i = v(iin, vsum) * (@EXTRA_A@ * v(clk) / 1.8 + @EXTRA_B@ * (1.8 - v(clk)) / 1.8)
vsum vsum vss dc 0.5
bsa iin ga i = v(iin, ga) * (1e-12 + v(clk) / 1.8)
bsb iin gb i = v(iin, gb) * (1e-12 + (1.8 - v(clk)) / 1.8)
ea vh_a vss ga vss -1e4
eb vh_b vss gb vss -1e4
ca ga vh_a 2p
cb gb vh_b 2p
bfa vh_a fb i = v(vh_a, fb) * (1e-12 + v(clk) / 1.8)
bfb vh_b fb i = v(vh_b, fb) * (1e-12 + (1.8 - v(clk)) / 1.8)
riref iref vss 10k
rout out vss 10k
.ends th_pingpong
