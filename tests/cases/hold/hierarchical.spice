* th_pingpong schematic, cut down to the cells around ga and gb

.subckt th_integ g vh vri vbp vdd vss
xtail s vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8
xpair1 d g s vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4
xpair2 o1 vri s vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4
xmirror1 d d vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2
xmirror2 o1 d vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2
xfollow vdd o1 vh vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8
xhold1 g vh sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xhold2 g vh sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends th_integ

.subckt th_steer a b on off vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=8.75 l=0.15 nf=5
xp a off b vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8
.ends th_steer

.subckt th_pingpong iin iref out clk vdd vss
xia ga vh_a vri vbp vdd vss th_integ
xib gb vh_b vri vbp vdd vss th_integ
xsa iin ga trk_a trk_a_n vdd vss th_steer
xsb iin gb trk_b trk_b_n vdd vss th_steer
xdum1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1
.ends th_pingpong
