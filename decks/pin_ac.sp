* $cell $pin small-signal capacitance, $corner corner
.lib cornerMOSlv.lib $mos
.lib cornerMOShv.lib $mos
.lib cornerRES.lib $res
.lib cornerDIO.lib $dio
.include $netlist
.temp $temperature
.param level=0 io=$iovdd

* supplies, the small signal on iovdd or on $pin
vvdd vdd 0 $vdd
vvss vss 0 0
viovdd iovdd 0 dc {io} ac $iovdd_ac
viovss iovss 0 0
v$pin $pin 0 dc {level} ac $pin_ac

xpad $ports $cell

* A pad whose driver is off, or half on at the latch-free iovdd, has no DC level of
* its own and stalls the operating point, so a resistor holds it near iovss.
rhold pad 0 $hold

.ac lin 1 $frequency $frequency
.end
