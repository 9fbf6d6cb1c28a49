* A deck whose include is missing: ngspice must not pass it.
.include "no_such_netlist.spice"
v1 a 0 1
r1 a 0 1k
.control
op
print v(a)
quit
.endc
.end
