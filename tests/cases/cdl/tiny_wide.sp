* tiny_pad, SPICE view

.subckt tiny_driver vdd vss i o
Xn o i vss vss sg13_lv_nmos l=0.13um w=2.75um
Xp o i vdd vdd sg13_lv_pmos l=0.13um w=4.75um
.ends tiny_driver

.subckt tiny_clamp iovss pad gate
Xclamp_g0 iovss gate pad iovss sg13_hv_nmos l=0.6um w=4.4um
Xclamp_g1 pad gate iovss iovss sg13_hv_nmos l=0.6um w=4.444um
Xclamp_g2 iovss gate pad iovss sg13_hv_nmos l=0.6um w=4.4um
XDGATE iovss gate dantenna l=0.64um w=0.48um
.ends tiny_clamp

.subckt tiny_protect pad core
XR pad core sub! rppd l=2.0um w=1.0um
XDN sub! core dantenna l=3.1um w=0.64um
.ends tiny_protect

.subckt tiny_pad vdd vss iovss c2p pad core
Xdrv vdd vss c2p ngate tiny_driver
Xclamp iovss pad ngate tiny_clamp
Xprot pad core tiny_protect
.ends tiny_pad

.subckt tiny_filler vdd vss
.ends tiny_filler
