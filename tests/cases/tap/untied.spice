* The same, with the pfet's body on a separate well net.
.subckt row_flat
X0 y a vpwr vpb sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 y a vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
