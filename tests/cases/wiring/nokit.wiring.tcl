# Hand-made wiring record of a kit that does not exist.
set wiring {
    kit        nokit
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
