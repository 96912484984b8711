* $cell constant-current threshold of every pMOS of $netlist
.lib cornerMOSlv.lib $mos
.lib cornerMOShv.lib $mos
.temp $temperature

* supplies
vvdd vdd 0 $vdd
viovdd iovdd 0 $iovdd

* gate drive, the swept value is Vsg on both supplies
vsweep sweep 0 0
egate_vdd gate_vdd vdd sweep 0 -1
egate_iovdd gate_iovdd iovdd sweep 0 -1

* one copy of each pMOS, drain |Vds| below its own supply
$devices
.end
