* hand-made netlist with a device model that is neither MOS, MIM nor resistor
X0 n__1 vss sky130_fd_pr__diode_pw2nd_05v5 area=1
