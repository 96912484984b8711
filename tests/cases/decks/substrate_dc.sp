* $cell pull-up sweep for the substrate tie
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
.include $netlist
vvdd vdd 0 1.2
vvss vss 0 0
viovdd iovdd 0 3.3
viovss iovss 0 0
vc2p c2p 0 1.2
ven c2p_en 0 1.2
vpad pad 0 0
xdut vss vdd iovss iovdd p2c c2p c2p_en pad $subckt
.end
