* hand-made netlist with a capacitor card cut short
C0 ga vss
