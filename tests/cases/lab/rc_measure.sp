* tests/test_lab.py: one measure that holds, one that fails (its td is past the edge)
V1 a 0 PWL(0 0 1n 0 1.1n 1.8)
R1 a b 1k
C1 b 0 1p
.tran 1p 5n
.measure tran t_ok trig v(a) val=0.9 td=0.5n cross=1 targ v(b) val=0.9 td=0.5n cross=1
.measure tran t_bad trig v(a) val=0.9 td=4n cross=1 targ v(b) val=0.9 td=4n cross=1
.end
