* hand-made extraction for the capacitance sums
.subckt th_pingpong iin iref out clk vdd vss
Rw0 ga__a_1_2t3 ga__label2xn5 12.5
Cw0 ga__a_1_2t3 vss__label10xt1 2e-15
Cw1 ga__label2xn5 vss 1e-15
Cw2 ga__label2xn5 ga__a_1_2t3 5e-15
Cw3 gb__label3xn5 vss__label10xt2 4e-15
Cw4 ga__label2xn5 gb__label3xn5
+ 0.5e-15
Cw5 VH_A__label0xt5 vh_b 7e-15
Cw6 iin ga 0.25e-15
Cw7 iin vss 3e-15
Cw8 gb vh_a__a_7_8t1 1.25e-15
X0 fb trk_a vh_a__a_7_8t1 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
.ends th_pingpong
