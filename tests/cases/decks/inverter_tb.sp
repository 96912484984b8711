* inverter testbench
.lib cornerMOSlv.lib mos_tt
.include $netlist
.param supply=1.2 tramp=100p cload=50f

* supplies
vdd vdd 0 {supply}
vss vss 0 0

* input pulse
vin in 0 pwl(0 0 1n 0 {1n+tramp} {supply} 5n {supply} {5n+tramp} 0)

xinv in out vdd vss inverter
cload out 0 {cload}
.tran 10p 10n
.end
