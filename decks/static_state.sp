* $cell static state $state, mission supplies at $temperature C
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
.include $netlist
.temp $temperature

* supplies
vvdd vdd 0 $vdd
vvss vss 0 0
viovdd iovdd 0 $iovdd
viovss iovss 0 0

* held pins
$held

xpad $ports $cell
.end
