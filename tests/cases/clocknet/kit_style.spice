* Two clock inverters in the kit's style: X instances, widths in metres written with u,
* devices in either terminal order, continuation lines. CLK -> ck1 -> ck2; ck1 and ck2
* gate two transmission gates. A register in miniature, not a working flop.
.subckt kit_style CLK D VGND VNB VPB VPWR Q
X0 ck1 CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X1 ck1 CLK VGND VNB
+ sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 VGND ck1 ck2 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 VPWR ck1 ck2 VPB sky130_fd_pr__pfet_01v8_hvt
+ w=640000u l=150000u
X4 m ck1 D VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
X5 m ck2 D VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X6 VPWR m Q VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X7 VGND m Q VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
