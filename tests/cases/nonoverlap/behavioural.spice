* th_pingpong stand-in with ideal switch gates for the nonoverlap deck (1.8 V, 50 ps
* ramps centred on the times below, in ns).  Start: A tracks from 0.5 ns.  At 25 ns the
* pfet gate of A rises at 25 + @APOFF@ and its nfet gate falls at 25.5; B's pfet gate
* falls at 25.5 + @AB@ and its nfet gate rises @BN@ ns after that.  At 50 ns B's pfet
* gate rises at 50.2 and its nfet gate falls at 50.5; A's pfet gate falls at 50.5 + @BA@
* and its nfet gate rises 0.3 ns after that.

.subckt th_pingpong iin iref out clk vdd vss
riin iin vss 1k
riref iref vss 10k
rout out vss 10k
rclk clk vss 1meg
vtrka trk_a vss pwl(0 0 0.475n 0 0.525n 1.8 25.475n 1.8 25.525n 0
+ '50.475n + @BA@ * 1n + 0.3n' 0 '50.525n + @BA@ * 1n + 0.3n' 1.8)
vtrkan trk_a_n vss pwl(0 1.8 0.375n 1.8 0.425n 0 '24.975n + @APOFF@ * 1n' 0 '25.025n + @APOFF@ * 1n' 1.8
+ '50.475n + @BA@ * 1n' 1.8 '50.525n + @BA@ * 1n' 0)
vtrkb trk_b vss pwl(0 1.8 0.275n 1.8 0.325n 0 '25.475n + @AB@ * 1n + @BN@ * 1n' 0
+ '25.525n + @AB@ * 1n + @BN@ * 1n' 1.8 50.475n 1.8 50.525n 0)
vtrkbn trk_b_n vss pwl(0 0 0.175n 0 0.225n 1.8 '25.475n + @AB@ * 1n' 1.8
+ '25.525n + @AB@ * 1n' 0 50.175n 0 50.225n 1.8)
.ends th_pingpong
