* hand-made extraction with every net and pin of the wiring record
.subckt th_pingpong iin iref out clk vdd vss
* channel A: follower fingers in either drain and source order, hold array, Miller
* capacitor and nulling resistor, sink, output and feedback select, pair and steering
X0 vdd xia_o2 vh_a__f1 vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5.4 as=1 ps=5.4 w=5 l=0.15
X1 vh_a__f2 xia_o2__g1 vdd vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X2 ga__h1 vh_a__h1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 ga__h2 vh_a__h2 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X4 xia_z vh_a__c1 sky130_fd_pr__cap_mim_m3_1 l=10.5 w=10.5
X5 xia_o1 xia_z__r vss sky130_fd_pr__res_high_po_1p41 l=1.6
X6 vh_a__s1 xia_sb vss vss sky130_fd_pr__nfet_01v8 w=5 l=1
X7 xia_sb xia_sb vss vss sky130_fd_pr__nfet_01v8 w=5 l=1
X8 out trk_b vh_a__t1 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X9 vh_a__t1 trk_b_n out vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
X10 vh_a__t1 trk_a fb vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X11 xia_d ga__p xia_s vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
X12 xia_o1 vri xia_s vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
X13 ga__h1 trk_a_n iin vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
X14 xia_o2 xia_o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
Rw0 vh_a__f1 vh_a__j 20
Rw1 vh_a__f2 vh_a__j 20
Rw2 vh_a__j vh_a__h1 30
Rw3 vh_a__j vh_a__h2 30
Rw4 vh_a__j vh_a__c1 40
Rw5 vh_a__j vh_a__s1 60
Rw6 vh_a__h1 vh_a__t1 5
Rw7 ga__h1 ga__p 100
Rw8 ga__h2 ga__p 100
Rw9 xia_o2 xia_o2__g1 2
Rw10 xia_z xia_z__r 1
* channel B, with its own values
X20 vdd xib_o2 vh_b__f1 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X21 vh_b__f2 xib_o2 vdd vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X22 gb__h1 vh_b__h1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X23 gb__h2 vh_b__h2 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X24 xib_z vh_b__c1 sky130_fd_pr__cap_mim_m3_1 l=10.5 w=10.5
X25 xib_o1 xib_z vss sky130_fd_pr__res_high_po_1p41 l=1.6
X26 vss xib_sb vh_b__s1 vss sky130_fd_pr__nfet_01v8 w=5 l=1
X27 xib_sb xib_sb vss vss sky130_fd_pr__nfet_01v8 w=5 l=1
X28 out trk_a vh_b__t1 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X29 vh_b__t1 trk_a_n out vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
X30 vh_b__t1 trk_b fb vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X31 xib_d gb__p xib_s vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
X32 xib_o1 vri xib_s vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
X33 gb__h1 trk_b_n iin vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
X34 xib_o2 xib_o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
Rw20 vh_b__f1 vh_b__j 10
Rw21 vh_b__f2 vh_b__j 10
Rw22 vh_b__j vh_b__h1 30
Rw23 vh_b__j vh_b__h2 30
Rw24 vh_b__j vh_b__c1 40
Rw25 vh_b__j vh_b__s1 60
Rw26 vh_b__h1 vh_b__t1 5
Rw27 gb__h1 gb__p 80
Rw28 gb__h2 gb__p 80
* Gmf: degeneration resistor, pair halves, tails and mirror; references
X40 xgmf_s1__r xgmf_s2__r vss sky130_fd_pr__res_high_po_1p41 l=1.6
X41 xgmf_s1__p fb xgmf_dd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
X42 vdd vbp xgmf_s1__t vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1
X43 iin vrg xgmf_s2__p1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
X44 xgmf_s2__p2 vrg iin vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
X45 vdd vbp xgmf_s2__t vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1
X46 xgmf_dd xgmf_dd vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
X47 iin xgmf_dd vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
X48 vri vri vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1
X49 vrg vrg vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
X50 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
Rw40 xgmf_s1__r xgmf_s1__p 8
Rw41 xgmf_s1__p xgmf_s1__t 3
Rw42 xgmf_s2__r xgmf_s2__p1 12
Rw43 xgmf_s2__r xgmf_s2__p2 12
Rw44 xgmf_s2__p1 xgmf_s2__p2 6
Rw45 xgmf_s2__p2 xgmf_s2__t 2
* wiring capacitance, one card within vh_a
Cw0 vh_a__j vss 100e-15
Cw1 vh_a__h1 ga__h1 20.4e-15
Cw2 ga__p vss 30e-15
Cw3 vh_a__h2 vh_a__j 9e-15
Cw4 iin ga__h1 5.6e-15
Cw5 iin vh_b__t1 0.4e-15
Cw6 gb__p vss 30e-15
Cw7 vh_b__j vss 100e-15
Cw8 vh_b__h1 gb__h1 20.6e-15
Cw9 ga__p gb__p 0.6e-15
Cw10 xgmf_s1__p fb 2.51e-15
.ends th_pingpong
