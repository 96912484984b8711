* $cell c2p to pad with c2p_en held high, $corner corner
.lib cornerMOSlv.lib $mos
.lib cornerMOShv.lib $mos
.lib cornerRES.lib $res
.lib cornerDIO.lib $dio
.include $netlist
.temp $temperature
.param tramp_rise=$tramp_rise tramp_fall=$tramp_fall cext=$cext thalf=$thalf tedge=$tedge

* supplies
vvdd vdd 0 $vdd
vvss vss 0 0
viovdd iovdd 0 $iovdd
viovss iovss 0 0

* driver enabled for the whole run
vc2p_en c2p_en 0 $vdd

* c2p pulse, a linear ramp whose slew thresholds span the input transition
vc2p c2p 0 pwl(0 0 {tedge} 0 {tedge+tramp_rise} $vdd {tedge+thalf} $vdd {tedge+thalf+tramp_fall} 0)

* external load, the load index less the pad pin's own capacitance
xpad $ports $cell
cext pad 0 {cext}

.tran $tstep $tstop 0 $tmax
.meas tran cell_rise trig v(c2p) val=$input_rise_v rise=1 targ v(pad) val=$output_rise_v rise=1
.meas tran cell_fall trig v(c2p) val=$input_fall_v fall=1 targ v(pad) val=$output_fall_v fall=1
.meas tran rise_transition trig v(pad) val=$slew_lower_rise_v rise=1 targ v(pad) val=$slew_upper_rise_v rise=1
.meas tran fall_transition trig v(pad) val=$slew_upper_fall_v fall=1 targ v(pad) val=$slew_lower_fall_v fall=1
.end
