* $cell c2p_en to pad, three_state_disable, $corner corner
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

* c2p of each copy at the level that drives its pad to the near rail
vc2p_high c2p_high 0 $vdd
vc2p_low c2p_low 0 0

* c2p_en ramp shared by both copies
vc2p_en c2p_en 0 pwl(0 $vdd $tedge $vdd $tend 0)

* one copy of the pad for 0 to Z and one for 1 to Z, each pulled to the far rail
$copies
crise pad_rise 0 $cext
cfall pad_fall 0 $cext
rpull_rise pad_rise iovdd $rpull
rpull_fall pad_fall iovss $rpull

.tran $tstep $tstop 0 $tstep
.meas tran start_rise find v(pad_rise) at=$tedge
.meas tran start_fall find v(pad_fall) at=$tedge
.meas tran input_fall when v(c2p_en)=$input_fall_v fall=1
.end
