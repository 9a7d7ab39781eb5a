# Hand-made file that sets a sizing record instead of a wiring record.
set record {kit sky130 cell th_pingpong devices {}}
