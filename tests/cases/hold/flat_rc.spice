* th_pingpong extracted with resistance: ga in pieces, the pair fingers on two of them
.subckt th_pingpong iin iref out clk vdd vss
X31 ga__label2xt6 trk_a_n__a_254_20086t5 iin__label6xt22 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X52 ga__label2xt22 vh_a__label0xt6 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X92 iin__label6xt54 trk_a__label4xt11 ga__label2xt12 vss sky130_fd_pr__nfet_01v8_lvt ad=0.35 pd=2.15 as=0.35 ps=2.15 w=1.75 l=0.15
X179 xia_s__a_11983_20112t12 ga__label2xt25 xia_d__a_8748_16072t6 vdd
+ sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.5
X200 xia_d__a_8748_16072t7 ga__label2xt24 xia_s__a_11983_20112t14 vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=0.5
X12 xia_o1__a_4966_16046t0 vri__a_8080_29296t30 xia_s__a_11983_20112t0 vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=0.5
X80 xib_s__a_10703_20112t14 gb__label3xt25 xib_d__a_10028_16072t6 vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=0.5
X81 gb__label3xt22 vh_b__label1xt6 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Rw331 ga__label2xn2 ga__label2xt25 690.855
Rw334 ga__label2xn2 ga__label2xt24 1027.94
Rw339 ga ga__label2xn25 23.4093
Rw340 ga ga__label2xn2 11.0436
Rw343 ga__label2xn25 ga__label2xt6 94.0967
Rw345 ga__label2xn25 ga__label2xt12 93.3189
Rw346 ga__label2xn2 ga__label2xt22 216.694
Rw400 gb gb__label3xt25 690.855
Rw401 gb gb__label3xt22 216.694
Cw147 ga__label2xt24 gb__label3xt25 1.31942e-15
Cw148 ga__label2xn25 iin__label6xn14 2.37406e-15
.ends
