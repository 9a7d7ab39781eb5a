* hand-made extracted netlist for the clock-table tests
.subckt th_pingpong iin iref out clk vdd vss
C0 trk_a__a_1_2n0 ga__label2xn5 2e-15
C1 trk_a__a_1_2n1 ga 0.5e-15
C2 trk_b gb__label3xt1 1e-15
C3 trk_a gb 0.75e-15
C4 trk_b_n__a_7_9n0 iin 3e-15
C5 trk_a_n iin__label6xn2 0.25e-15
C6 trk_a_n vss 9e-15
C7 xclk_clk_n vbp 0.01e-15
C8 clk xgmf_s2 0.4e-15
C9 trk_a trk_b 5e-15
.ends
