* divider behind a ramp
.param vhigh=1 rtop=1k rbottom=1k tramp=100p
vin in 0 pwl(0 0 1n 0 {1n+tramp} {vhigh})
r1 in out {rtop}
r2 out 0 {rbottom}
c1 out 0 1p
.tran 10p 10n
.end
