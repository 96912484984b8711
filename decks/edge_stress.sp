* $cell pair of $input edges for NBTI edge stress$condition, mission supplies at $temperature C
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
$held
* $input rises at the first edge and falls at the second, linear ramps whose slew thresholds span the input transition
v$input $input 0 pwl(0 0 $first_edge 0 $rise_end $high $second_edge $high $fall_end 0)

xpad $ports $cell
$load
.tran $tstep $tstop 0 $tstep
.end
