magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1260 -1308 1536 2124
<< nwell >>
rect 0 392 276 854
<< pwell >>
rect 0 0 276 392
<< scnmos >>
rect 123 90 153 220
<< scpmoshvt >>
rect 123 460 153 660
<< ndiff >>
rect 70 204 123 220
rect 70 170 78 204
rect 112 170 123 204
rect 70 136 123 170
rect 70 102 78 136
rect 112 102 123 136
rect 70 90 123 102
rect 153 204 206 220
rect 153 170 164 204
rect 198 170 206 204
rect 153 136 206 170
rect 153 102 164 136
rect 198 102 206 136
rect 153 90 206 102
<< pdiff >>
rect 70 646 123 660
rect 70 612 78 646
rect 112 612 123 646
rect 70 578 123 612
rect 70 544 78 578
rect 112 544 123 578
rect 70 510 123 544
rect 70 476 78 510
rect 112 476 123 510
rect 70 460 123 476
rect 153 646 206 660
rect 153 612 164 646
rect 198 612 206 646
rect 153 578 206 612
rect 153 544 164 578
rect 198 544 206 578
rect 153 510 206 544
rect 153 476 164 510
rect 198 476 206 510
rect 153 460 206 476
<< ndiffc >>
rect 78 170 112 204
rect 78 102 112 136
rect 164 170 198 204
rect 164 102 198 136
<< pdiffc >>
rect 78 612 112 646
rect 78 544 112 578
rect 78 476 112 510
rect 164 612 198 646
rect 164 544 198 578
rect 164 476 198 510
<< poly >>
rect 123 660 153 686
rect 123 368 153 460
rect 105 358 171 368
rect 105 324 121 358
rect 155 324 171 358
rect 105 314 171 324
rect 123 220 153 314
rect 123 64 153 90
<< polycont >>
rect 121 324 155 358
<< locali >>
rect 0 833 276 864
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 276 833
rect 0 768 276 799
rect 78 646 112 768
rect 78 578 112 612
rect 78 510 112 544
rect 78 460 112 476
rect 164 646 247 676
rect 198 612 247 646
rect 164 578 247 612
rect 198 544 247 578
rect 164 510 247 544
rect 198 476 247 510
rect 164 460 247 476
rect 121 358 155 392
rect 121 323 155 324
rect 29 289 155 323
rect 213 220 247 460
rect 78 204 112 220
rect 78 136 112 170
rect 78 48 112 102
rect 164 204 247 220
rect 198 170 247 204
rect 164 136 247 170
rect 198 102 247 136
rect 164 86 247 102
rect 0 17 276 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 0 -48 276 -17
<< viali >>
rect 29 799 63 833
rect 121 799 155 833
rect 213 799 247 833
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
<< metal1 >>
rect 0 833 276 864
rect 0 799 29 833
rect 63 799 121 833
rect 155 799 213 833
rect 247 799 276 833
rect 0 768 276 799
rect 0 17 276 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 276 17
rect 0 -48 276 -17
<< labels >>
rlabel locali 121 308 155 392 0 A
port 1 nsew signal input
rlabel locali 213 220 247 460 0 Y
port 6 nsew signal output
rlabel metal1 0 -48 276 48 0 VGND
port 2 nsew ground bidirectional
rlabel metal1 0 768 276 864 0 VPWR
port 5 nsew power bidirectional
rlabel pwell 0 0 276 20 0 VNB
port 3 nsew ground bidirectional
rlabel nwell 0 796 276 816 0 VPB
port 4 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 276 816
string GENERATED_BY cells/grims12t_inv_1/grims12t_inv_1.tcl, Magic Tcl; generated file, edit the script
string LEFclass CORE
string LEFsite grims12t_site
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 392 276 816
string MASKHINTS_NSDM 0 -38 276 392
string MASKHINTS_PSDM 0 392 276 854
<< end >>
