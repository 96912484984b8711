* $cell pad to p2c, $corner corner
.lib cornerMOSlv.lib $mos
.lib cornerMOShv.lib $mos
.lib cornerRES.lib $res
.lib cornerDIO.lib $dio
.include $netlist
.temp $temperature
.param tramp_rise=$tramp_rise tramp_fall=$tramp_fall cload=$cload thalf=$thalf tedge=$tedge

* supplies
vvdd vdd 0 $vdd
vvss vss 0 0
viovdd iovdd 0 $iovdd
viovss iovss 0 0
$held
* pad pulse, a linear ramp whose slew thresholds span the input transition
vpad pad 0 pwl(0 0 {tedge} 0 {tedge+tramp_rise} $iovdd {tedge+thalf} $iovdd {tedge+thalf+tramp_fall} 0)

xpad $ports $cell
cload p2c 0 {cload}

.tran $tstep $tstop 0 $tmax
.meas tran cell_rise trig v(pad) val=$input_rise_v rise=1 targ v(p2c) val=$output_rise_v rise=1
.meas tran cell_fall trig v(pad) val=$input_fall_v fall=1 targ v(p2c) val=$output_fall_v fall=1
.meas tran rise_transition trig v(p2c) val=$slew_lower_rise_v rise=1 targ v(p2c) val=$slew_upper_rise_v rise=1
.meas tran fall_transition trig v(p2c) val=$slew_upper_fall_v fall=1 targ v(p2c) val=$slew_lower_fall_v fall=1
.end
