* Test input: a copy of cells/grims12t_sdff_1/candidates/sdff_keeper.spice (2026-12-20), the schematic-level
* candidate that grims.char.flop was developed against; tests/test_char_flop.py runs it at tt.
* Candidate K for grims12t_sdff_1: Q <= SE ? SI : D on CLK rise.
* Transmission-gate master-slave flop, one local clock inverter (ckb), and weak
* unclocked keepers (L = 1.0 um) in place of clocked feedback. Gates on the clock
* nets: CLK 4 (the inverter's two, one per transmission gate), ckb 2.
* Clocked devices nfet_01v8 / pfet_01v8; the rest nfet_01v8 / pfet_01v8_hvt.
* Nodes: x = mux output, xb = !x, m = master node, mb = !m, s = slave node, sb = !s.
.subckt sdff_keeper CLK D SE SI VGND VNB VPB VPWR Q
* scan select: seb = !SE; x = SE ? SI : D (transmission-gate mux)
XSEP seb SE VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42
XSEN seb SE VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMDN x seb D VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMDP x SE D VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42
XMSN x SE SI VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMSP x seb SI VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42
* input inverter: xb = !x
XI1P xb x VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64
XI1N xb x VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
* local clock inverter: ckb = !CLK
XCKP ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XCKN ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
* master transmission gate, open while CLK = 0
XTMN m ckb xb VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XTMP m CLK xb VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
* master: mb = !m, weak keeper m = !mb
XIMP mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64
XIMN mb m VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XKMP m mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=1.0 W=0.42
XKMN m mb VGND VNB sky130_fd_pr__nfet_01v8 L=1.0 W=0.42
* slave transmission gate, open while CLK = 1
XTSN s CLK mb VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XTSP s ckb mb VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
* slave: sb = !s, weak keeper s = !sb
XISP sb s VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.64
XISN sb s VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XKSP s sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=1.0 W=0.42
XKSN s sb VGND VNB sky130_fd_pr__nfet_01v8 L=1.0 W=0.42
* output: Q = !sb
XIQP Q sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0
XIQN Q sb VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
.ends sdff_keeper
