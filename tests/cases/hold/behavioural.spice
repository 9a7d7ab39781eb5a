* th_pingpong stand-in for the hold bench: ideal amplifiers whose hold loop is known exactly
* Held, each integrator's loop is T(s) = gm / (s Cc) * C / (C + Cp + Cg) / (1 + s / wp) with
* C = 1 pF, Cp = 0.2 pF on g, Cg = 0.5 pF of gate capacitance and Cc = 1 pF, so its unity
* frequency fu = gm / (2 pi 1.7 pF).  The first stage follows the held level (vh through a slow
* low-pass): fu = 80, 120 and 100 MHz at 1.0, 0.872 and 0.744 V, the tracked levels at 0, 128
* and 256 uA.  With x = fc / fp, x^2 (1 + x^2) = (fu / fp)^2 and the margin is 90 - atan(x):
*   channel a, fp = 200 MHz: 69.47, 62.07 (at 106.02 MHz) and 65.53 deg
*   channel b, fp = 250 MHz: 72.99, 66.28 and 69.47 deg
* fu_scale multiplies fu of channel a only.  The switches are B sources of 1 ohm when on,
* because ngspice's sw is open in .ac.

.subckt th_pingpong iin iref out clk vdd vss
.param fu_scale=1
vvri vri vss 0.5
vvrg vrg vss 1.0
gmf vss iin fb vrg 1m
bsa iin ga i = v(iin, ga) * (1e-12 + v(clk) / 1.8)
bsb iin gb i = v(iin, gb) * (1e-12 + (1.8 - v(clk)) / 1.8)
bfa vh_a fb i = v(vh_a, fb) * (1e-12 + v(clk) / 1.8)
bfb vh_b fb i = v(vh_b, fb) * (1e-12 + (1.8 - v(clk)) / 1.8)

* channel a
epa pa vss vri ga 1
mga vss ga vss vss gatecap w=100u l=1u
rla vh_a la 1e9
cla la vss 1u
bia vss o1a i = 2 * pi * 1.7e-12 * 1e6 * fu_scale * (120 - 78.125 * (v(la) - 0.872) - 1831.0546875 * (v(la) - 0.872) * (v(la) - 0.872)) * v(pa)
ro1a o1a vss 1e9
cca o1a vss 1p
eqa qa vss o1a vss 1
rqa qa o2a 1k
cqa o2a vss 0.7957747p
ea vh_a vss o2a vss 1
cha ga vh_a 1p
cpa ga vss 0.2p

* channel b
epb pb vss vri gb 1
mgb vss gb vss vss gatecap w=100u l=1u
rlb vh_b lb 1e9
clb lb vss 1u
bib vss o1b i = 2 * pi * 1.7e-12 * 1e6 * (120 - 78.125 * (v(lb) - 0.872) - 1831.0546875 * (v(lb) - 0.872) * (v(lb) - 0.872)) * v(pb)
ro1b o1b vss 1e9
ccb o1b vss 1p
eqb qb vss o1b vss 1
rqb qb o2b 1k
cqb o2b vss 0.6366198p
eb vh_b vss o2b vss 1
chb gb vh_b 1p
cpb gb vss 0.2p

* 0.25 pF of overlap capacitance on each side and no channel charge without tox
.model gatecap nmos level=1 vto=10 kp=1e-12 cgso=2.5e-9 cgdo=2.5e-9
riref iref vss 10k
rout out vss 10k
.ends th_pingpong
