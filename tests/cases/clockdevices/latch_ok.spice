* Latch with a local clock inverter, every clock gate of the clock flavours
.subckt latch CLK D Q VGND VNB VPB VPWR
X0 ckb CLK VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
X1 ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X2 D CLK m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 D ckb m VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X4 Q m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 Q m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Cw0 CLK VGND 1e-16
.ends latch
