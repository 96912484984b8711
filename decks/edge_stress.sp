* $cell pair of c2p edges for NBTI edge stress, mission supplies at $temperature C
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
.include $netlist
.temp $temperature

* supplies
vvdd vdd 0 $vdd
vvss vss 0 0
viovdd iovdd 0 $iovdd
viovss iovss 0 0

* c2p rises at the first edge and falls at the second, linear ramps whose slew thresholds span the input transition
vc2p c2p 0 pwl(0 0 $first_edge 0 $rise_end $vdd $second_edge $vdd $fall_end 0)

xpad $ports $cell
cext pad 0 $cext

.tran $tstep $tstop 0 $tstep
.end
