* core inverter
.subckt inverter in out vdd vss
xmp out in vdd vdd sg13_lv_pmos w=2u l=0.13u
xmn out in vss vss sg13_lv_nmos w=1u l=0.13u
.ends inverter
