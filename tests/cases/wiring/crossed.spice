* hand-made netlist with a resistor card between two nets
Rw0 n__1 n__2 10
Rw1 n__2 m__1 10
