* tiny_driver aged netlist with a gate source on the nMOS xdrv.xn0
.subckt tiny_driver vss vdd iovss iovdd c2p pad
vnbti.xinv.xp xinv.xp.nbti_gate c2p dc 0.02
xinv.xp ngate xinv.xp.nbti_gate vdd vdd sg13_lv_pmos l=0.13um w=4.75um
xinv.xn ngate c2p vss iovss sg13_lv_nmos l=0.13um w=2.75um
vnbti.xdrv.xp0 xdrv.xp0.nbti_gate ngate dc 0.03
xdrv.xp0 pad xdrv.xp0.nbti_gate iovdd iovdd sg13_hv_pmos l=0.5um w=7.0um
vnbti.xdrv.xp1 xdrv.xp1.nbti_gate ngate dc 0.03
xdrv.xp1 iovdd xdrv.xp1.nbti_gate pad iovdd sg13_hv_pmos l=0.5um w=7.0um
vnbti.xdrv.xp2 xdrv.xp2.nbti_gate ngate dc 0.03
xdrv.xp2 pad xdrv.xp2.nbti_gate iovdd iovdd sg13_hv_pmos l=0.5um w=7.0um
vnbti.xdrv.xn0 xdrv.xn0.nbti_gate ngate dc 0.03
xdrv.xn0 pad xdrv.xn0.nbti_gate iovss iovss sg13_hv_nmos l=0.6um w=4.4um
xdrv.xn1 iovss ngate pad iovss sg13_hv_nmos l=0.6um w=4.4um
xdrv.xd iovss pad dantenna l=0.64um w=0.48um
.ends tiny_driver
