magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1260 -1308 1352 2124
<< nwell >>
rect 0 392 92 854
<< pwell >>
rect 0 0 92 392
<< locali >>
rect 0 833 92 864
rect 0 799 29 833
rect 63 799 92 833
rect 0 768 92 799
rect 0 17 92 48
rect 0 -17 29 17
rect 63 -17 92 17
rect 0 -48 92 -17
<< viali >>
rect 29 799 63 833
rect 29 -17 63 17
<< metal1 >>
rect 0 833 92 864
rect 0 799 29 833
rect 63 799 92 833
rect 0 768 92 799
rect 0 17 92 48
rect 0 -17 29 17
rect 63 -17 92 17
rect 0 -48 92 -17
<< labels >>
rlabel metal1 0 -48 92 48 0 VGND
port 1 nsew ground bidirectional
rlabel metal1 0 768 92 864 0 VPWR
port 2 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 92 816
string GENERATED_BY cells/grims12t_fill_1/grims12t_fill_1.tcl, Magic Tcl; generated file, edit the script
string LEFclass CORE SPACER
string LEFsite grims12t_site
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 392 92 816
string MASKHINTS_NSDM 0 -38 92 392
string MASKHINTS_PSDM 0 392 92 854
<< end >>
