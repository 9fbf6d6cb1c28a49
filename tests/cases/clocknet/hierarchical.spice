* A register whose clock inverters sit in a sub-circuit instance: clkinv drives ckb, then ck.
.subckt inv A Y VGND VNB VPB VPWR
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends
.subckt clkinv CK CKB CKD VGND VNB VPB VPWR
X1 CK CKB VGND VNB VPB VPWR inv
X2 CKB CKD VGND VNB VPB VPWR inv
.ends
.subckt hierarchical CLK D VGND VNB VPB VPWR Q
Xck CLK ckb ck VGND VNB VPB VPWR clkinv
XTN m ck D VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XTP m ckb D VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
Xq m Q VGND VNB VPB VPWR inv
Cm m VGND 1f
.ends
