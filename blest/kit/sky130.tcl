set kit {
    models {$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice}
    limits signoff/th-sky130.limits.toml
    devices {
        nfet_01v8     {model sky130_fd_pr__nfet_01v8     type n lengths {0.15 0.5 1 2}}
        pfet_01v8     {model sky130_fd_pr__pfet_01v8     type p lengths {0.15 0.5 1 2}}
        nfet_01v8_lvt {model sky130_fd_pr__nfet_01v8_lvt type n lengths {0.15 0.5 1 2}}
        pfet_01v8_lvt {model sky130_fd_pr__pfet_01v8_lvt type p lengths {0.35 0.5 1 2}}
    }
    resistor {model sky130_fd_pr__res_high_po_1p41 width 1.41}
    divider  {model sky130_fd_pr__res_xhigh_po_0p69 width 0.69}
    capacitor {model sky130_fd_pr__cap_mim_m3_1}
    logic {$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice}
}
