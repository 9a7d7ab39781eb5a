* hand-made netlist with a card the reader does not know
L0 n__1 n__2 1e-9
