* th_pingpong stand-in whose channel B pfet gate never moves, so the nonoverlap deck
* finds no edge on it and prints no figure.

.subckt th_pingpong iin iref out clk vdd vss
riin iin vss 1k
riref iref vss 10k
rout out vss 10k
rclk clk vss 1meg
vtrka trk_a vss pwl(0 0 0.475n 0 0.525n 1.8 25.475n 1.8 25.525n 0 50.775n 0 50.825n 1.8)
vtrkan trk_a_n vss pwl(0 1.8 0.375n 1.8 0.425n 0 25.175n 0 25.225n 1.8 50.475n 1.8 50.525n 0)
vtrkb trk_b vss pwl(0 1.8 0.275n 1.8 0.325n 0 26.075n 0 26.125n 1.8 50.475n 1.8 50.525n 0)
vtrkbn trk_b_n vss dc 0
.ends th_pingpong
