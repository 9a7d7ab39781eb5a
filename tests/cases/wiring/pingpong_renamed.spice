* pingpong.spice with other piece names, both ends of every wiring card swapped and the cards shuffled
.subckt th_pingpong iin iref out clk vdd vss
X0 vdd vbp xgmf_s2__a_5617_569t30 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1
Rw0 xia_z__a_8963_9105t8 xia_z 1
Cw0 ga__a_7866_9616t3 vh_a__a_1173_315t4 20.4e-15
X1 xia_o1 xia_z__a_8963_9105t8 vss sky130_fd_pr__res_high_po_1p41 l=1.6
Rw1 xgmf_s2__a_9672_3907t29 xgmf_s2__a_7000_8410t25 12
Cw1 ga__a_7866_9616t3 iin 5.6e-15
X2 xib_sb xib_sb vss vss sky130_fd_pr__nfet_01v8 w=5 l=1
Rw2 ga__a_2584_8671t11 ga__a_7787_4349t5 100
X3 xib_o1 xib_z vss sky130_fd_pr__res_high_po_1p41 l=1.6
Rw3 gb__a_2327_8208t22 gb__a_5035_608t15 80
Cw2 vss vh_b__a_3655_4326t23 100e-15
Rw4 vh_b__a_4514_7845t16 vh_b__a_3655_4326t23 30
X4 gb__a_5035_608t15 vh_b__a_4514_7845t16 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw3 gb__a_5035_608t15 vh_b__a_4514_7845t16 20.6e-15
X5 xib_z vh_b__a_9552_7384t19 sky130_fd_pr__cap_mim_m3_1 l=10.5 w=10.5
X6 ga__a_7787_4349t5 vh_a__a_9124_3939t6 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X7 gb__a_9844_6450t17 vh_b__a_7094_6571t18 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Rw5 vh_a__a_6488_348t12 vh_a__a_9016_2236t1 20
X8 xia_o2 xia_o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
Cw4 gb__a_2327_8208t22 ga__a_2584_8671t11 0.6e-15
X9 xib_o2 xib_o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
X10 xgmf_s2__a_9672_3907t29 vrg iin vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
Rw6 xgmf_s2__a_9685_6777t28 xgmf_s2__a_7000_8410t25 12
Rw7 vh_b__a_2297_6088t20 vh_b__a_3655_4326t23 60
X11 vh_a__a_2567_3899t10 trk_a fb vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X12 xgmf_dd xgmf_dd vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Rw8 xgmf_s1__a_5849_8850t27 xgmf_s1__a_6422_9504t26 3
Rw9 vh_b__a_3655_4326t23 vh_b__a_9784_801t14 10
Rw10 xgmf_s2__a_5617_569t30 xgmf_s2__a_9672_3907t29 2
Rw11 vh_b__a_7094_6571t18 vh_b__a_3655_4326t23 30
X13 vri vri vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1
X14 vdd vbp xgmf_s1__a_5849_8850t27 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1
X15 xia_o1 vri xia_s vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
X16 iin vrg xgmf_s2__a_9685_6777t28 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
X17 vh_a__a_7904_6606t9 xia_sb vss vss sky130_fd_pr__nfet_01v8 w=5 l=1
X18 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
X19 vdd xia_o2 vh_a__a_3998_9809t0 vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5.4 as=1 ps=5.4 w=5 l=0.15
Rw12 vh_a__a_3241_7804t7 vh_a__a_6488_348t12 40
Rw13 vh_b__a_1696_687t21 vh_b__a_4514_7845t16 5
Cw5 vss vh_a__a_6488_348t12 100e-15
X20 vss xib_sb vh_b__a_2297_6088t20 vss sky130_fd_pr__nfet_01v8 w=5 l=1
Rw14 vh_a__a_1173_315t4 vh_a__a_6488_348t12 30
Cw6 fb xgmf_s1__a_6422_9504t26 2.51e-15
Rw15 vh_a__a_2567_3899t10 vh_a__a_1173_315t4 5
X21 xib_d gb__a_2327_8208t22 xib_s vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
Rw16 vh_b__a_9552_7384t19 vh_b__a_3655_4326t23 40
Rw17 xia_o2__a_6161_9994t2 xia_o2 2
X22 xgmf_s1__a_7246_5032t24 xgmf_s2__a_7000_8410t25 vss sky130_fd_pr__res_high_po_1p41 l=1.6
X23 gb__a_5035_608t15 trk_b_n iin vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
X24 xib_o1 vri xib_s vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
X25 ga__a_7866_9616t3 vh_a__a_1173_315t4 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X26 xia_sb xia_sb vss vss sky130_fd_pr__nfet_01v8 w=5 l=1
X27 vrg vrg vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
Rw18 gb__a_2327_8208t22 gb__a_9844_6450t17 80
Cw7 vh_a__a_6488_348t12 vh_a__a_9124_3939t6 9e-15
Rw19 vh_a__a_9124_3939t6 vh_a__a_6488_348t12 30
X28 vh_a__a_9016_2236t1 xia_o2__a_6161_9994t2 vdd vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X29 vh_a__a_2567_3899t10 trk_b_n out vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
X30 iin xgmf_dd vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
X31 vdd xib_o2 vh_b__a_1149_2711t13 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X32 xia_z vh_a__a_3241_7804t7 sky130_fd_pr__cap_mim_m3_1 l=10.5 w=10.5
X33 xgmf_s1__a_6422_9504t26 fb xgmf_dd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
Rw20 ga__a_2584_8671t11 ga__a_7866_9616t3 100
X34 xia_d ga__a_2584_8671t11 xia_s vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
Rw21 xgmf_s2__a_9672_3907t29 xgmf_s2__a_9685_6777t28 6
Rw22 xgmf_s1__a_6422_9504t26 xgmf_s1__a_7246_5032t24 8
X35 out trk_b vh_a__a_2567_3899t10 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
Rw23 vh_a__a_6488_348t12 vh_a__a_3998_9809t0 20
X36 vh_b__a_1696_687t21 trk_b fb vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X37 out trk_a vh_b__a_1696_687t21 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X38 vh_b__a_9784_801t14 xib_o2 vdd vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X39 ga__a_7866_9616t3 trk_a_n iin vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
Cw8 vh_b__a_1696_687t21 iin 0.4e-15
Cw9 vss gb__a_2327_8208t22 30e-15
Cw10 vss ga__a_2584_8671t11 30e-15
Rw24 vh_b__a_3655_4326t23 vh_b__a_1149_2711t13 10
Rw25 vh_a__a_7904_6606t9 vh_a__a_6488_348t12 60
X40 vh_b__a_1696_687t21 trk_a_n out vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
.ends th_pingpong
