* A 1 kohm, 100 fF RC driven by a 1 ps step at 1 ns: v(out) crosses 0.9 V at 1.001 ns + tau ln 2
* (69.3 ps after the step). tail never reaches 2 V, so its measure fails.
vin in 0 pwl(0 0 1n 0 1.001n 1.8)
r1 in out 1k
c1 out 0 100f
.meas tran cross TRIG v(in) VAL=0.9 TD=0.5n CROSS=1 TARG v(out) VAL=0.9 TD=0.5n CROSS=1
.meas tran tail TRIG v(in) VAL=0.9 TD=0.5n CROSS=1 TARG v(out) VAL=2 TD=0.5n CROSS=1
.control
tran 0.1p 2n 0 0.1p
quit
.endc
.end
