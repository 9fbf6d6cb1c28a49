* Candidate G for grims12t_sdff_1: Q <= SE ? SI : D on CLK rise.
* C36 with its input on gates: an AOI22 (xb = !(D seb + SI SE)) takes the place of the
* transmission-gate mux and its inverter, so D, SI and SE reach transistor gates only.
* Gates on the clock nets: CLK 6, ckb 4, as C36.
* Clocked devices nfet_01v8 / pfet_01v8; the rest nfet_01v8 / pfet_01v8_hvt.
* Nodes: xb = !x (x = SE ? SI : D), m = master node, mb = !m, s = slave node, sb = !s.
.subckt sdff_gated CLK D SE SI VGND VNB VPB VPWR Q
* scan select: seb = !SE
XSEP seb SE VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42
XSEN seb SE VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
* input AOI22: D and SI next to the output
XADN xb D na VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XABN na seb VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XASN xb SI nb VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XAEN nb SE VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XADP xb D pa VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64
XABP xb seb pa VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64
XASP pa SI VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64
XAEP pa SE VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64
* local clock inverter: ckb = !CLK
XCKP ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XCKN ckb CLK VGND VNB sky130_fd_pr__special_nfet_01v8 L=0.15 W=0.36
* master transmission gate, open while CLK = 0
XTMN m ckb xb VNB sky130_fd_pr__special_nfet_01v8 L=0.15 W=0.36
XTMP m CLK xb VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
* master: mb = !m, feedback m = !mb while CLK = 1
XIMP mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64
XIMN mb m VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XFMP1 fmp mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42
XFMP2 m ckb fmp VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XFMN2 m CLK fmn VNB sky130_fd_pr__special_nfet_01v8 L=0.15 W=0.36
XFMN1 fmn mb VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
* slave transmission gate, open while CLK = 1
XTSN s CLK mb VNB sky130_fd_pr__special_nfet_01v8 L=0.15 W=0.36
XTSP s ckb mb VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
* slave: sb = !s, feedback s = !sb while CLK = 0
XISP sb s VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64
XISN sb s VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XFSP1 fsp sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42
XFSP2 s CLK fsp VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XFSN2 s ckb fsn VNB sky130_fd_pr__special_nfet_01v8 L=0.15 W=0.36
XFSN1 fsn sb VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
* output: Q = !sb
XIQP Q sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0
XIQN Q sb VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
.ends sdff_gated
