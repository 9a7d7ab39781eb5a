# Hand-made wiring record cut off inside its dictionary.
set wiring {
    kit        sky130
    cell       th_pingpong
