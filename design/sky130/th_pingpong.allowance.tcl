# Estimates of the wiring for a kit that has no extraction yet, not extracted figures; bin/blest rewire starts from them.
set wiring {
    kit        sky130
    cell       th_pingpong
    source     allowance
    totals {
        iin                        150
        ga                         190
        gb                         190
        vh_a                       320
        vh_b                       320
        xia_o1                     90
        xib_o1                     90
        xia_o2                     50
        xib_o2                     50
    }
    couplings {
        {ga vh_a}                  120
        {gb vh_b}                  120
    }
    resistance {
        {vh_a follower hold}       75
        {vh_a follower comp}       50
        {vh_a follower taps}       50
        {vh_a follower sink}       50
        {vh_b follower hold}       75
        {vh_b follower comp}       50
        {vh_b follower taps}       50
        {vh_b follower sink}       50
        {xgmf_s1 rdeg pair}        50
        {xgmf_s2 rdeg pair}        50
        {ga hold pair}             210
        {gb hold pair}             210
    }
}
