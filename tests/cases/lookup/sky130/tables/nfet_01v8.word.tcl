# Hand-made table with a word in a vth curve.
set table {
    kit            sky130
    device         nfet_01v8
    model          sky130_fd_pr__nfet_01v8
    type           n
    corner         word
    temp           27
    vdd            1
    width          5
    units          {vgs V vds V vsb V gm_id 1/V id_w A/um ft Hz gds_id 1/V vth V cgg_w F/um cov_w F/um cgb_w F/um cj_a F/um2}
    lengths        {0.5 1}
    vds            {0.1 0.9}
    vsb            {0 0.6}
    vgs            {0 0.5 1}
    curves {
        {0.5 0.1 0} {
            gm_id             {25 15 5}
            id_w              {1e-09 1e-06 4e-06}
            ft                {1e+06 1e+09 4e+09}
            gds_id            {0.5 0.2 0.1}
            vth               {0.5 n/a 0.5}
            cgg_w             {1e-15 1.5e-15 2e-15}
            cov_w             {3e-16 3e-16 3e-16}
            cgb_w           {2e-16 2e-16 2e-16}
            cj_a             {1.5e-15 1.5e-15 1.5e-15}
        }
        {0.5 0.1 0.6} {
            gm_id             {26 16 6}
            id_w              {5e-10 5e-07 2e-06}
            ft                {5e+05 5e+08 2e+09}
            gds_id            {0.5 0.2 0.1}
            vth               {0.7 0.7 0.7}
            cgg_w             {1e-15 1.5e-15 2e-15}
            cov_w             {3e-16 3e-16 3e-16}
            cgb_w           {2e-16 2e-16 2e-16}
            cj_a             {1.5e-15 1.5e-15 1.5e-15}
        }
        {0.5 0.9 0} {
            gm_id             {27 17 7}
            id_w              {2e-09 2e-06 8e-06}
            ft                {2e+06 2e+09 8e+09}
            gds_id            {0.05 0.02 0.01}
            vth               {0.5 0.5 0.5}
            cgg_w             {1e-15 1.5e-15 2e-15}
            cov_w             {3e-16 3e-16 3e-16}
            cgb_w           {2e-16 2e-16 2e-16}
            cj_a             {1.5e-15 1.5e-15 1.5e-15}
        }
        {0.5 0.9 0.6} {
            gm_id             {28 18 8}
            id_w              {1e-09 1e-06 4e-06}
            ft                {1e+06 1e+09 4e+09}
            gds_id            {0.05 0.02 0.01}
            vth               {0.7 0.7 0.7}
            cgg_w             {1e-15 1.5e-15 2e-15}
            cov_w             {3e-16 3e-16 3e-16}
            cgb_w           {2e-16 2e-16 2e-16}
            cj_a             {1.5e-15 1.5e-15 1.5e-15}
        }
        {1 0.1 0} {
            gm_id             {35 25 15}
            id_w              {1e-09 1e-06 4e-06}
            ft                {1e+06 1e+09 4e+09}
            gds_id            {0.5 0.2 0.1}
            vth               {0.5 0.5 0.5}
            cgg_w             {1e-15 1.5e-15 2e-15}
            cov_w             {3e-16 3e-16 3e-16}
            cgb_w           {2e-16 2e-16 2e-16}
            cj_a             {1.5e-15 1.5e-15 1.5e-15}
        }
        {1 0.1 0.6} {
            gm_id             {36 26 16}
            id_w              {5e-10 5e-07 2e-06}
            ft                {5e+05 5e+08 2e+09}
            gds_id            {0.5 0.2 0.1}
            vth               {0.7 0.7 0.7}
            cgg_w             {1e-15 1.5e-15 2e-15}
            cov_w             {3e-16 3e-16 3e-16}
            cgb_w           {2e-16 2e-16 2e-16}
            cj_a             {1.5e-15 1.5e-15 1.5e-15}
        }
        {1 0.9 0} {
            gm_id             {37 27 17}
            id_w              {2e-09 2e-06 8e-06}
            ft                {2e+06 2e+09 8e+09}
            gds_id            {0.05 0.02 0.01}
            vth               {0.5 0.5 0.5}
            cgg_w             {1e-15 1.5e-15 2e-15}
            cov_w             {3e-16 3e-16 3e-16}
            cgb_w           {2e-16 2e-16 2e-16}
            cj_a             {1.5e-15 1.5e-15 1.5e-15}
        }
        {1 0.9 0.6} {
            gm_id             {38 28 18}
            id_w              {1e-09 1e-06 4e-06}
            ft                {1e+06 1e+09 4e+09}
            gds_id            {0.05 0.02 0.01}
            vth               {0.7 0.7 0.7}
            cgg_w             {1e-15 1.5e-15 2e-15}
            cov_w             {3e-16 3e-16 3e-16}
            cgb_w           {2e-16 2e-16 2e-16}
            cj_a             {1.5e-15 1.5e-15 1.5e-15}
        }
    }
}
