* hand-made netlist with a negative resistor
Rw0 n__1 n__2 -10
