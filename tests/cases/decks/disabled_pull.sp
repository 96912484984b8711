* $cell disabled, pad pulled to $rail V through $ohms ohm
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
.include $netlist
vvdd vdd 0 1.2
vvss vss 0 0
viovdd iovdd 0 3.3
viovss iovss 0 0
vc2p c2p 0 0
ven c2p_en 0 0
rpull pad rail $ohms
vrail rail 0 $rail
xdut $ports $cell
.end
