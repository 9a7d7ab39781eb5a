* th_pingpong stand-in with ideal sources: vh_a and vh_b fall 0.5 mV per uA of input
* (0.5 mV LSB).  vh_a steps up by 1 mV plus 0.25 mV per 128 uA just after its hold edge at
* 75 ns (2, 2.5 and 3 LSB at 0, 128 and 256 uA), and vh_b steps down by 0.5 mV (-1 LSB)
* just after its edge at 100 ns.

.subckt th_pingpong iin iref out clk vdd vss
riin iin vss 1k
bva vh_a vss v = 0.6 - 0.5 * v(iin, vss) + (time > 75.05n ? 1m + 0.25m * v(iin, vss) / 0.128 : 0)
bvb vh_b vss v = 0.6 - 0.5 * v(iin, vss) - (time > 100.05n ? 0.5m : 0)
riref iref vss 10k
rout out vss 10k
rclk clk vss 1meg
.ends th_pingpong
