* One local clock inverter (ours): CLK -> ckb; CLK and ckb gate a transmission gate.
.subckt ours_style CLK D VGND VNB VPB VPWR Q
XCKP ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XCKN ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XTN m ckb D VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XTP m CLK D VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XQP Q m VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0
XQN Q m VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
.ends
