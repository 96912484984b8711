* $cell c2p to pad with c2p_en held high, $corner corner
.lib cornerMOSlv.lib $mos
.lib cornerMOShv.lib $mos
.lib cornerRES.lib $res
.lib cornerDIO.lib $dio
.include $netlist
.temp $temperature
.param tramp=$tramp cext=$cext tedge=$tedge

* supplies
vvdd vdd 0 $vdd
vvss vss 0 0
viovdd iovdd 0 $iovdd
viovss iovss 0 0

* driver enabled for the whole run
vc2p_en c2p_en 0 $vdd

* c2p edge from the operating point, a linear ramp whose slew thresholds span the input transition
vc2p c2p 0 pwl(0 $vstart {tedge} $vstart {tedge+tramp} $vend)

* external load, the load index less the pad pin's own capacitance
xpad $ports $cell
cext pad 0 {cext}

.tran $tstep $tstop 0 $tmax
.meas tran cell_$edge trig v(c2p) val=$input_v $edge=1 targ v(pad) val=$output_v $edge=1
.meas tran ${edge}_transition trig v(pad) val=$slew_first_v $edge=1 targ v(pad) val=$slew_last_v $edge=1
.end
