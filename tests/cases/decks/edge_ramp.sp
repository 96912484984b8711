* two pMOS whose stress voltage is a known ramp, for the hand-computed edge stress
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.temp 85

* supplies
vvdd vdd 0 1.2
viovdd iovdd 0 3.3

* input, rising from 1.0 to 1.4 ns and falling from 11.0 to 11.2 ns
vc2p c2p 0 pwl(0 0 1n 0 1.4n 1.2 11n 1.2 11.2n 0)

* gates, falling from 1.5 to 2.1 ns and rising from 11.3 to 11.6 ns
vgate_lv gate_lv 0 pwl(0 1.2 1.5n 1.2 2.1n 0 11.3n 0 11.6n 1.2)
vgate_hv gate_hv 0 pwl(0 3.3 1.5n 3.3 2.1n 0 11.3n 0 11.6n 3.3)

* drains held low, so that the source is the higher diffusion
vdrain drain 0 0
xlv drain gate_lv vdd vdd sg13_lv_pmos l=0.13u w=1u
xhv drain gate_hv iovdd iovdd sg13_hv_pmos l=0.45u w=1u

.tran 2p 21n 0 2p
.end
