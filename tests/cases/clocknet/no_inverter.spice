* CLK gates only a transmission gate (its complement comes from outside): no clock inverter.
.subckt no_inverter CLK CLKB D VGND VNB VPB VPWR Q
XTN m CLK D VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XTP m CLKB D VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XQP Q m VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0
XQN Q m VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
.ends
