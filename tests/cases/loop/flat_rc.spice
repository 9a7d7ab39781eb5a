* th_pingpong extracted with resistance: fb in four pieces, the Gmf pair on two of them
.subckt th_pingpong iin iref out clk vdd vss
X24 xgmf_s1 fb__2 xgmf_dd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.35
X29 fb trk_a vh_a vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5.4 as=1.725 ps=10.69 w=5 l=0.15
X68 xgmf_dd fb__a_4649_34446t11 xgmf_s1 vdd
+ sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=0.35
X98 vh_b trk_b fb__1 vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5.4 as=1 ps=5.4 w=5 l=0.15
X99 xgmf_s2 vrg iin vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.35
X100 fbx vh_a fbx_n vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5.4 as=1 ps=5.4 w=5 l=0.15
Rw0 fb fb__1 12.5
Rw1 fb__1 fb__2 30.1
Rw2 fb__2 fb__a_4649_34446t11 8.02
Cw29 fb__2 ga 1.79595e-14
Cw30 fb__a_4649_34446t11 vss 2.3e-15
.ends
