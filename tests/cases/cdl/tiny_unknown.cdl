************************************************************************
* tiny_pad, CDL view
************************************************************************

*.SCALE METER
.PARAM

*.GLOBAL sub!

.SUBCKT tiny_clamp gate iovss pad
*.PININFO gate:B iovss:B pad:B
XR0 iovss sub! / ptap1 r=11.438 A=55.801p Perim=29.88u w=7.47u l=7.47u
MN0 pad gate iovss sub! sg13_hv_nmos m=1 w=13.2u l=600.0n ng=3
DD0 sub! gate dantenna m=1 w=480n l=640n a=307.2f p=2.24u
.ENDS

.SUBCKT tiny_driver i o vdd vss
*.PININFO i:I o:O vdd:B vss:B
MN0 o i vss sub! sg13_lv_nmos m=1 w=2.75u l=130.00n ng=1
MP0 o i vdd vdd sg13_lv_pmos m=1 w=4.75u l=130.00n ng=1
.ENDS

.SUBCKT tiny_protect core pad
*.PININFO core:B pad:B
RR0 pad core 586.899 $SUB=sub! $[res_rppd] m=1 l=2u w=1u ps=180n trise=0.0 
+ b=0
DD0 sub! core dantenna m=1 w=640n l=3.1u a=1.984p p=7.48u
.ENDS

.SUBCKT tiny_pad c2p core iovss pad vdd vss
*.PININFO c2p:I core:O iovss:B pad:B vdd:B vss:B
XI0 c2p ngate vdd vss / tiny_driver
XI1 ngate iovss pad / tiny_clamp
XI2 core pad / tiny_protect
XI3 pad vss / tiny_esd
XR1 vss sub! / ptap1 r=24.125 A=21.902p Perim=18.72u w=4.68u l=4.68u
.ENDS
