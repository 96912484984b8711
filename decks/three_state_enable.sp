* $cell c2p_en to pad, three_state_enable, $corner corner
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

* c2p of each copy at the level that drives its pad to the far rail
vc2p_high c2p_high 0 $vdd
vc2p_low c2p_low 0 0

* c2p_en ramp shared by both copies
vc2p_en c2p_en 0 pwl(0 0 $tedge 0 $tend $vdd)

* one copy of the pad for Z to 1 and one for Z to 0
$copies
crise pad_rise 0 $cext
cfall pad_fall 0 $cext

* a disabled pad floats, so each one starts on the rail opposite its edge
.ic v(pad_rise)=0 v(pad_fall)=$iovdd

.tran $tstep $tstop 0 $tstep
.meas tran cell_rise trig v(c2p_en) val=$input_rise_v rise=1 targ v(pad_rise) val=$output_rise_v rise=1
.meas tran cell_fall trig v(c2p_en) val=$input_rise_v rise=1 targ v(pad_fall) val=$output_fall_v fall=1
.meas tran rise_transition trig v(pad_rise) val=$slew_lower_rise_v rise=1 targ v(pad_rise) val=$slew_upper_rise_v rise=1
.meas tran fall_transition trig v(pad_fall) val=$slew_upper_fall_v fall=1 targ v(pad_fall) val=$slew_lower_fall_v fall=1
.end
