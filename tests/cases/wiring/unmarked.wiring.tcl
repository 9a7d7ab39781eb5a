# Wiring of the track-and-hold.
set wiring {
    kit        sky130
    cell       th_pingpong
    source     allowance
    totals {
        ga                         200
    }
    couplings {}
    resistance {
        {vh_a follower hold}       75
    }
}
