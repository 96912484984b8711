* RC low-pass and a lone capacitor, each behind a source with a 1 V small signal
.param cload=1p
vin in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1n
vcap cap 0 dc 0.5 ac 1
ccap cap 0 {cload}
.end
