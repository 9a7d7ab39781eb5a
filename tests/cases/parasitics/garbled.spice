* hand-made netlist with a capacitor value that is not a number
C0 ga vss 2f5
