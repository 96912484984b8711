* two_gates, a small output pad for the attribution tests
* The driver's three pMOS fingers share pgate (the middle one is drawn with drain
* and source swapped, as in the kit), and a level shifter drives pgate from c2p.

.subckt two_gates_levelup vdd iovdd vss iovss i o
Xp_i_inv i_n i vdd vdd sg13_lv_pmos l=0.13um w=1.0um
Xn_i_inv i_n i vss vss sg13_lv_nmos l=0.13um w=0.5um
Xp_lvld lvld lvld_n iovdd iovdd sg13_hv_pmos l=0.45um w=0.6um
Xp_lvld_n lvld_n lvld iovdd iovdd sg13_hv_pmos l=0.45um w=0.6um
Xn_lvld lvld i iovss iovss sg13_hv_nmos l=0.45um w=2.0um
Xn_lvld_n lvld_n i_n iovss iovss sg13_hv_nmos l=0.45um w=2.0um
Xp_out o lvld_n iovdd iovdd sg13_hv_pmos l=0.45um w=1.0um
Xn_out o lvld_n iovss iovss sg13_hv_nmos l=0.45um w=0.5um
.ends two_gates_levelup

.subckt two_gates vss vdd iovss iovdd c2p pad
Xlevelup vdd iovdd vss iovss c2p pgate two_gates_levelup
Xfinger_0 pad pgate iovdd iovdd sg13_hv_pmos l=0.6um w=7.0um
Xfinger_1 iovdd pgate pad iovdd sg13_hv_pmos l=0.6um w=7.0um
Xfinger_2 pad pgate iovdd iovdd sg13_hv_pmos l=0.6um w=7.0um
Xclamp pad pgate iovss iovss sg13_hv_nmos l=0.6um w=4.4um
.ends two_gates
