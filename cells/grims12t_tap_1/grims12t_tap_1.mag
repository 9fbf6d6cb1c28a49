magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1260 2114 1352 2124
rect -1269 -868 1361 2114
rect -1260 -1308 1352 -868
<< nwell >>
rect -9 392 101 854
<< pwell >>
rect 0 0 92 392
<< psubdiff >>
rect 27 123 65 147
rect 27 89 29 123
rect 63 89 65 123
rect 27 65 65 89
<< nsubdiff >>
rect 27 727 65 751
rect 27 693 29 727
rect 63 693 65 727
rect 27 669 65 693
<< psubdiffcont >>
rect 29 89 63 123
<< nsubdiffcont >>
rect 29 693 63 727
<< locali >>
rect 0 833 92 864
rect 0 799 29 833
rect 63 799 92 833
rect 0 768 92 799
rect 29 727 63 768
rect 29 677 63 693
rect 29 123 63 139
rect 29 48 63 89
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
string GENERATED_BY cells/grims12t_tap_1/grims12t_tap_1.tcl, Magic Tcl; generated file, edit the script
string LEFclass CORE WELLTAP
string LEFsite grims12t_site
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 392 92 816
string MASKHINTS_NSDM 0 -38 92 38 0 644 92 778
string MASKHINTS_PSDM 0 38 92 172 0 778 92 854
<< end >>
