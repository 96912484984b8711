* comparator loop without hysteresis
.param rload=1k

* The output flips as soon as x crosses 0.5 V and pulls x back, so the
* step shrinks until ngspice gives up with "timestep too small".
b1 out 0 v = v(x) < 0.5 ? 1 : 0
r1 out x {rload}
c1 x 0 1p

* Start from an initial condition, because the loop has no operating point
.ic v(x)=0
.tran 10p 20n uic
.meas tran vend find v(x) at=19n
.end
