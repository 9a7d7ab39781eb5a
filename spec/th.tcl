set spec {
    design th
    cell th_pingpong
    full_scale_ua 256
    lsb_ua 1
    pedestal_ua 128
    iref_ua 20
    clock_mhz 20
    design_bandwidth_mhz 125
    bandwidth_mhz 110
    window_fill 0.8
    saturation_margin_v 0.15
    switch_overdrive_v 0.25
    switch_pole_ratio 3
    switch_width_um 40
    follower_peak_ua 256
    follower_quiescent_ua 280
    stage2_ua 40
    integrator_gain_db 40
    phase_margin_deg 60
    hold_margin_deg 45
    node_cap_pf 0.02
    drain_cap_ff_um 0.8
    wiring_pf {iin 0.15 g 0.19 vh 0.32 o1 0.09 o2 0.05}
    supply_ma 2.0
    settle_lsb 0.5
    step_lead_ns 10
    source_cap_pf 0.2
    load_cap_pf 0.25
    parasitic_cap_pf 0.1
}
