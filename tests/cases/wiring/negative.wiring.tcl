# Hand-made wiring record with a negative resistance.
set wiring {
    kit        sky130
    cell       th_pingpong
    source     extraction
    digest     0000000000000000000000000000000000000000000000000000000000000000
    totals {
        ga                         200
    }
    couplings {}
    resistance {
        {vh_a follower hold}       -3
    }
}
