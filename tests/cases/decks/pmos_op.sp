* one lv pMOS of 4.75 um by 0.13 um at a given Vsg and |Vds|
.lib cornerMOSlv.lib mos_tt
.temp 25
vsupply supply 0 $vdd
vgate gate supply -$vsg
vdrain drain supply -$vds
xp drain gate supply supply sg13_lv_pmos l=0.13um w=4.75um
.end
