# Hand-made wiring record with a total that is not a number.
set wiring {
    kit        sky130
    cell       th_pingpong
    source     extraction
    digest     0000000000000000000000000000000000000000000000000000000000000000
    totals {
        ga                         200fF
    }
    couplings {}
    resistance {
        {vh_a follower hold}       75
    }
}
