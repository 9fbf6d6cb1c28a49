* A deck with no control script: ngspice -b runs it but never says it reached a quit.
v1 a 0 1
r1 a 0 1k
.op
.end
