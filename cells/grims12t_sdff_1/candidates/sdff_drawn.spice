* grims12t_sdff_1 as drawn: scripts/netlist.sh output, .subckt renamed sdff_drawn
.subckt sdff_drawn CLK D SE SI VGND VNB VPB VPWR Q
*.PININFO CLK:I D:I SE:I SI:I VGND:B VNB:B VPB:B VPWR:B Q:O
XMSEP seb SE VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XMSEN seb SE VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMADN xb D na VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMADP xb D pa VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 m=1
XMASN xb SI nb VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMASP pa SI VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 m=1
XMABP xb seb pa VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 m=1
XMABN na seb VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMCKP ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMCKN ckb CLK VGND VNB sky130_fd_pr__special_nfet_01v8 L=0.15 W=0.36 nf=1 m=1
XMTMN m ckb xb VNB sky130_fd_pr__special_nfet_01v8 L=0.15 W=0.36 nf=1 m=1
XMTMP m CLK xb VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMIMP mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XMIMN mb m VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMFMP1 fmp mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XMFMP2 m ckb fmp VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMFMN2 m CLK fmn VNB sky130_fd_pr__special_nfet_01v8 L=0.15 W=0.36 nf=1 m=1
XMFMN1 fmn mb VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMTSN s CLK mb VNB sky130_fd_pr__special_nfet_01v8 L=0.15 W=0.36 nf=1 m=1
XMTSP s ckb mb VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMISP sb s VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XMISN sb s VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMFSP1 fsp sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 m=1
XMFSP2 s CLK fsp VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMFSN2 s ckb fsn VNB sky130_fd_pr__special_nfet_01v8 L=0.15 W=0.36 nf=1 m=1
XMFSN1 fsn sb VGND VNB sky130_fd_pr__special_nfet_01v8 L=0.15 W=0.36 nf=1 m=1
XMIQP Q sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 m=1
XMIQN Q sb VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMAEN nb SE VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMAEP pa SE VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64 nf=1 m=1
.ends
