* Two transistors whose bodies sit on their sources' nets (the rails).
.subckt row_flat
X0 y a vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 y a vgnd
+ vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
C0 y vgnd 1f
.ends
