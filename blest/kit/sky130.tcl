# The diffusion entry gives the contacted strips of the kit's MOS generator in um
# (a 0.17 um contact, 0.06 um of diffusion round it, its centre 0.145 um from the
# gate).  Fingers under 0.26 um are drawn at the pitch of 0.26 um ones, as
# layout/kit/sky130.tcl asks the generator to.
set kit {
    models {$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice}
    limits signoff/th-sky130.limits.toml
    devices {
        nfet_01v8     {model sky130_fd_pr__nfet_01v8     type n lengths {0.15 0.5 1 2}}
        pfet_01v8     {model sky130_fd_pr__pfet_01v8     type p lengths {0.15 0.5 1 2}}
        nfet_01v8_lvt {model sky130_fd_pr__nfet_01v8_lvt type n lengths {0.15 0.5 1 2}}
        pfet_01v8_lvt {model sky130_fd_pr__pfet_01v8_lvt type p lengths {0.35 0.5 1 2}}
    }
    resistor {model sky130_fd_pr__res_high_po_1p41 width 1.41}
    capacitor {model sky130_fd_pr__cap_mim_m3_1}
    logic {$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice}
    diffusion {end 0.29 inner 0.29 stretch 0.26}
    wiring extracted

    th {
        bias.ref           {device nfet_01v8     w 2.5 l 1   nf 1}
        bias.pleg          {device nfet_01v8     w 2.5 l 1   nf 1}
        bias.pdiode        {device pfet_01v8_lvt w 4   l 1   nf 2}
        bias.rileg         {device pfet_01v8_lvt w 4   l 1   nf 4}
        bias.ridiode       {device nfet_01v8_lvt w 5   l 1   nf sized}
        bias.rgleg         {device pfet_01v8_lvt w 4   l 1   nf 2}
        bias.rgdiode       {device nfet_01v8_lvt w 10  l 0.5 nf sized}
        pedestal.sink      {device nfet_01v8     w 4   l 1   nf 4}
        gmf.tail           {device pfet_01v8_lvt w 10  l 1   nf sized}
        gmf.rdeg           {resistor 1}
        gmf.pair           {device pfet_01v8_lvt w 10  l 0.35 nf 10}
        gmf.mirror         {device nfet_01v8_lvt w 10  l 0.5 nf 16}
        integ.tail         {device pfet_01v8_lvt w 5   l 1   nf 8}
        integ.pair         {device pfet_01v8_lvt w 10  l 0.5 nf 4}
        integ.mirror       {device nfet_01v8_lvt w 5   l 0.5 nf 2}
        integ.drive        {device nfet_01v8_lvt w 4   l 0.5 nf sized}
        integ.load         {device pfet_01v8_lvt w 4   l 1   nf sized}
        integ.follower     {device nfet_01v8_lvt w 5   l 0.15 nf 8}
        integ.sink         {device nfet_01v8     w 5   l 1   nf sized}
        integ.sinkleg      {device pfet_01v8_lvt w 4   l 1   nf 1}
        integ.sinkref      {device nfet_01v8     w 5   l 1   nf 1}
        integ.boost        {device nfet_01v8     w 5   l 0.5 nf 4}
        integ.comp         {capacitor 1 w sized l sized units 1}
        integ.null         {resistor 1}
        integ.hold         {capacitor 1 w 10 l 10}
        steer.n            {device nfet_01v8_lvt w 5   l 0.15 nf 2}
        steer.p            {device pfet_01v8_lvt w sized l 0.35 nf sized}
        fbsel.n            {device nfet_01v8_lvt w 5   l 0.15 nf 4}
        fbsel.p            {device pfet_01v8_lvt w 5   l 0.35 nf 1}
        outsel.n           {device nfet_01v8_lvt w 5   l 0.15 nf 4}
        outsel.p           {device pfet_01v8_lvt w 5   l 0.35 nf 1}
        clock.inv_n        {device nfet_01v8     w 1   l 0.15 nf 1}
        clock.inv_p        {device pfet_01v8     w 2   l 0.15 nf 1}
        clock.nor_n        {device nfet_01v8     w 1   l 0.15 nf 1}
        clock.nor_p        {device pfet_01v8     w 4   l 0.15 nf 1}
    }
}
