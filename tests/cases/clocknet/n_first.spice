* ours_style with each pair written nfet first.
.subckt n_first CLK D VGND VNB VPB VPWR Q
XCKN ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XCKP ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XTN m ckb D VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XTP m CLK D VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XQN Q m VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
XQP Q m VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0
.ends
