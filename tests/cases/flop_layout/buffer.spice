* Clock driver for the tests: two inverters, sized as the kit's clkbuf_1
.subckt buffer A VGND VNB VPB VPWR X
XP1 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.79
XN1 mid A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.52
XP2 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.79
XN2 X mid VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.52
.ends
