* $cell $edge into $what, $corner corner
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

* c2p edge, a linear ramp whose slew thresholds span the input transition
vc2p c2p 0 pwl(0 $c2p_start $tedge $c2p_start $tend $c2p_end)

xpad $ports $cell

* board load
$load

.tran $tstep $tstop 0 $tstep
.end
