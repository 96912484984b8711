* $cell pad pin capacitance with the driver off, $corner corner
.lib cornerMOSlv.lib $mos
.lib cornerMOShv.lib $mos
.lib cornerRES.lib $res
.lib cornerDIO.lib $dio
.include $netlist
.temp $temperature

* supplies
vvdd vdd 0 $vdd
vvss vss 0 0
viovdd iovdd 0 $iovdd
viovss iovss 0 0

* held pins
$held

* pad ramped over its full swing and back
vpad pad 0 pwl(0 0 $tedge 0 $ttop $iovdd $tback $iovdd $tbottom 0)

xpad $ports $cell

.tran $tstep $tstop 0 $tstep
.end
