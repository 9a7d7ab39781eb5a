* th_pingpong stand-in without vh_b, so the offset deck cannot take its LSB; out as in
* behavioural.spice.

.subckt th_pingpong iin iref out clk vdd vss
vin iin vss dc 0.5
bout out vss v = 0.6 - 700 * i(vin) + (v(clk, vss) < 0.9 ? @HELD_A@ : @HELD_B@)
rclk clk vss 1meg
riref iref vss 10k
.ends th_pingpong
