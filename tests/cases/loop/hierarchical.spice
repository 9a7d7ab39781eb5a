* th_pingpong schematic, cut down to the cells around fb

.subckt th_gmf inp inn out vbp vdd vss
xtail1 s1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=16
xtail2 s2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=16
xrdeg s1 s2 vss sky130_fd_pr__res_high_po_1p41 l=2.6
xpair1 dd inp s1 vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10
xpair2 out inn s2 vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10
xmirror1 dd dd vss vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 nf=16
xmirror2 out dd vss vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 nf=16
.ends th_gmf

.subckt th_fbsel a b on off vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4
xp a off b vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1
.ends th_fbsel

.subckt th_pingpong iin iref out clk vdd vss
xgmf fb vrg iin vbp vdd vss th_gmf
xfa vh_a fb trk_a trk_a_n vdd vss th_fbsel
xfb vh_b fb trk_b trk_b_n vdd vss th_fbsel
xdum1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1
.ends th_pingpong
