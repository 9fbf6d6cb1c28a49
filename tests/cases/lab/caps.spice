* tests/test_lab.py: capacitance sums small enough for a hand calculation, units f, p and e-15.
.subckt lab_cell A Y VPWR VGND
X0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
R0 A VGND 1k
C0 Y VPWR 0.5f
C1 Y A 1.5fF
C2 Y VGND 2e-15
C3 A VGND 0.001p
Cw4 VPWR VGND 3.0e-15
.ends lab_cell
.subckt other_cell P Q
C0 P Q 1p
.ends
