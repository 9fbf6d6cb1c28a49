* Energy bench check: the flop's ports, but a known clock load. CLK carries 10 fF and one
* minimum inverter, whose output ckb carries 20 fF. Q = D through two unclocked inverters, so
* the bench's stored-state check holds. A hand calculation, per cycle at vdd: E_pin = (10 fF + the
* inverter's gate) vdd^2, E_vclk = (20 fF + the inverter's own output) vdd^2.
.subckt inv_cap CLK D SE SI VGND VNB VPB VPWR Q
Cclk CLK VGND 10f
XCKP ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XCKN ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Cckb ckb VGND 20f
XAP db D VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XAN db D VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XBP Q db VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XBN Q db VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends
