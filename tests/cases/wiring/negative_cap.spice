* hand-made netlist with a negative capacitor
Cw0 n__1 vss -1e-15
