# Hand-made sizing record that the wiring digest tests hash.
set record {
    kit        sky130
    design     th
    cell       th_pingpong
    devices {
        gmf.rdeg           {model sky130_fd_pr__res_high_po_1p41 w 1.41 l 1.6}
    }
}
