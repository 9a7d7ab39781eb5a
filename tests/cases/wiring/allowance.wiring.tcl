# Estimates of the wiring before the first extraction, not extracted figures.
set wiring {
    kit        sky130
    cell       th_pingpong
    source     allowance
    totals {
        ga                         200
        vh_a                       320.5
    }
    couplings {
        {ga vh_a}                  120
    }
    resistance {
        {vh_a follower hold}       75
    }
}
