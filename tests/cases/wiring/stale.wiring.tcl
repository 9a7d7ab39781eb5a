# Hand-made wiring record whose digest belongs to no sizing record.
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
        {vh_a follower hold}       75
    }
}
