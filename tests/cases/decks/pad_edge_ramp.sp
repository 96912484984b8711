* two receiver pMOS on vdd whose stress voltage is a known ramp after each pad edge, for the hand-computed edge stress
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.temp 85

* supply
vvdd vdd 0 1.2

* pad, rising from 1.0 to 1.5 ns and falling from 11.0 to 11.3 ns
vpad pad 0 pwl(0 0 1n 0 1.5n 3.3 11n 3.3 11.3n 0)

* input inverter gate, following the pad from 1.1 to 2.2 ns and from 11.2 to 12.3 ns
vpadres padres 0 pwl(0 0 1.1n 0 2.2n 3.3 11.2n 3.3 12.3n 0)

* next stage gate, falling from 1.4 to 1.8 ns and rising from 11.5 to 11.9 ns
vpadres_n padres_n 0 pwl(0 1.2 1.4n 1.2 1.8n 0 11.5n 0 11.9n 1.2)

* drains held low, so that the source is the higher diffusion
vdrain drain 0 0
xhvinv drain padres vdd vdd sg13_hv_pmos l=0.45u w=1u
xlvinv drain padres_n vdd vdd sg13_lv_pmos l=0.13u w=1u

.tran 2p 21n 0 2p
.end
