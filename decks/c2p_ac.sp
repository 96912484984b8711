* $cell c2p small-signal capacitance, $corner corner
.lib cornerMOSlv.lib $mos
.lib cornerMOShv.lib $mos
.lib cornerRES.lib $res
.lib cornerDIO.lib $dio
.include $netlist
.temp $temperature
.param level=0 io=$iovdd

* supplies, the small signal on iovdd or on c2p
vvdd vdd 0 $vdd
vvss vss 0 0
viovdd iovdd 0 dc {io} ac $iovdd_ac
viovss iovss 0 0
vc2p c2p 0 dc {level} ac $c2p_ac

xpad $ports $cell

.ac lin 1 $frequency $frequency
.end
