* Clock inverter inside an instantiated subckt, hvt pfet
.subckt ckinv A Y VGND VPWR
X0 Y A VGND VGND sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends ckinv
.subckt latch CLK D Q VGND VNB VPB VPWR
Xinv CLK ckb VGND VPWR ckinv
X2 D CLK m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 D ckb m VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends latch
