* hand-made netlist with a capacitor card cut short
Cw0 n__1 vss
