* th_pingpong extracted: fb on the pass gates' sources and drains and on the Gmf pair's gates
.subckt th_pingpong iin iref out clk vdd vss
X24 xgmf_s1 fb xgmf_dd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.35
X29 fb trk_a vh_a vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5.4 as=1.725 ps=10.69 w=5 l=0.15
X98 vh_b trk_b fb vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5.4 as=1 ps=5.4 w=5 l=0.15
X134 xgmf_dd fb xgmf_s1 vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.35
X177 fb trk_b_n vh_b vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.35
X277 vh_a trk_a_n fb vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.35
X21 fb vh_a sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 clk fb 9.2146e-15
Cw29 fb ga 1.79595e-14
.ends
