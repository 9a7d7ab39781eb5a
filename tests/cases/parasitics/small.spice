* hand-made extracted netlist for the capacitance tests
.subckt th_pingpong iin iref out clk vdd vss
X0 ga__a_1_2t3 vh_a__label0xt5 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Rw0 ga__a_1_2t3 ga__label2xn5 12.5
C0 ga__a_1_2t3 vss__label10xt1 2e-15
C1 ga__label2xn5 vss 1e-15
C2 ga__label2xn5 ga__a_1_2t3 5e-15
C3 gb__label3xn5 vss__label10xt2 4e-15
C4 ga__label2xn5 gb__label3xn5
+ 0.5e-15
C5 VH_A__label0xt5 vh_b 7e-15
C6 iin ga 0.25e-15
C7 iin vss 3e-15
.ends
