************************************************************************
* tiny_driver, CDL view: the hv pMOS driver is one device with three fingers
************************************************************************

.SUBCKT tiny_driver c2p iovdd iovss pad vdd vss
*.PININFO c2p:I iovdd:B iovss:B pad:B vdd:B vss:B
MP0 ngate c2p vdd vdd sg13_lv_pmos m=1 w=4.75u l=130.00n ng=1
MN0 ngate c2p vss sub! sg13_lv_nmos m=1 w=2.75u l=130.00n ng=1
MP1 pad ngate iovdd iovdd sg13_hv_pmos m=1 w=21u l=500.0n ng=3
MN1 pad ngate iovss sub! sg13_hv_nmos m=1 w=8.8u l=600.0n ng=2
DD0 iovss pad dantenna m=1 w=480n l=640n a=307.2f p=2.24u
.ENDS
