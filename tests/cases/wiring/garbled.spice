* hand-made netlist with a resistor value that is not a number
Rw0 n__1 n__2 1k5
