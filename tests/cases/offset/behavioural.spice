* th_pingpong stand-in with ideal sources for the offset deck: vh_b and out fall
* 0.7 mV per uA of input (0.7 mV LSB).  out is held_a while the clock is low (channel A
* holds) and held_b while it is high; the test sets both, so the offset is
* (held_a - held_b) / 0.7 mV.

.subckt th_pingpong iin iref out clk vdd vss
vin iin vss dc 0.5
bvb vh_b vss v = 0.6 - 700 * i(vin)
bout out vss v = 0.6 - 700 * i(vin) + (v(clk, vss) < 0.9 ? @HELD_A@ : @HELD_B@)
rclk clk vss 1meg
riref iref vss 10k
.ends th_pingpong
