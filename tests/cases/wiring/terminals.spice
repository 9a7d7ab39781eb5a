* hand-made netlist with a MOS line that has three terminals
X0 n__1 g n__2 sky130_fd_pr__nfet_01v8 w=1 l=0.15
