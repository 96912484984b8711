* node held only by a capacitor
.param rin=1k
v1 a 0 pulse(0 1 1n 100p 100p 5n 10n)
r1 a b {rin}
c1 b 0 1p

* Node x has no DC path, so the operating point reports a singular matrix.
* ngspice still finishes the transient and prints its measurement.
c2 b x 1p

.tran 10p 5n
.meas tran vend find v(b) at=4n
.end
