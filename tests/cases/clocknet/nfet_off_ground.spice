* A clocked tristate: its nfet and pfet share CLK and the output y, but the nfet's source is the
* internal node n1 (not ground): not an inverter. The true inverter CLK -> ckb is.
.subckt nfet_off_ground CLK D VGND VNB VPB VPWR Q
XTP y CLK VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XTN y CLK n1 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XDN n1 D VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XCKP ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XCKN ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XQP Q y VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0
XQN Q y VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
.ends
