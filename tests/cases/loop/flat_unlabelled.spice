* th_pingpong extracted without its labels: the feedback net has no name
.subckt th_pingpong iin iref out clk vdd vss
X0 net_4 net_9 xgmf_dd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.35
X1 net_9 trk_a vh_a vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5.4 as=1.725 ps=10.69 w=5 l=0.15
X2 vh_b trk_b net_9 vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5.4 as=1 ps=5.4 w=5 l=0.15
X3 ga vh_a sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 net_9 ga 1.79595e-14
.ends
