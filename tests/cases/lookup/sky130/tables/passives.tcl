# Hand-made passives for the look-up tests.
set passives {
    kit            sky130
    resistor       sky130_fd_pr__res_high_po_1p41
    resistor_width 1.41
    capacitor      sky130_fd_pr__cap_mim_m3_1
    units          {sheet_resistance ohm/sq end_resistance ohm mim_density fF/um2 mim_dw um}
    corners {
        small {
            temp              27
            sheet_resistance  320
            end_resistance    280
            mim_density       2
            mim_dw            0.15
        }
        word {
            temp              27
            sheet_resistance  high
            end_resistance    280
            mim_density       2
            mim_dw            0.15
        }
    }
}
