v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -50 -60 50 -60 50 60 -50 60 -50 -60 {}
L 4 -50 40 -35 50 {}
L 4 -35 50 -50 60 {}
L 4 -70 -40 -50 -40 {}
B 5 -72.5 -42.5 -67.5 -37.5 {name=D dir=in sim_pinnumber=2}
T {D} -45 -48 0 0 0.2 0.2 {}
L 4 -70 -20 -50 -20 {}
B 5 -72.5 -22.5 -67.5 -17.5 {name=DE dir=in sim_pinnumber=3}
T {DE} -45 -28 0 0 0.2 0.2 {}
L 4 -70 0 -50 0 {}
B 5 -72.5 -2.5 -67.5 2.5 {name=SI dir=in sim_pinnumber=5}
T {SI} -45 -8 0 0 0.2 0.2 {}
L 4 -70 20 -50 20 {}
B 5 -72.5 17.5 -67.5 22.5 {name=SE dir=in sim_pinnumber=4}
T {SE} -45 12 0 0 0.2 0.2 {}
L 4 -70 50 -50 50 {}
B 5 -72.5 47.5 -67.5 52.5 {name=CLK dir=in sim_pinnumber=1}
T {CLK} -45 42 0 0 0.2 0.2 {}
L 4 50 0 70 0 {}
B 5 67.5 -2.5 72.5 2.5 {name=Q dir=out sim_pinnumber=10}
T {Q} 45 -8 0 1 0.2 0.2 {}
L 4 -20 -60 -20 -80 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VPWR dir=inout sim_pinnumber=9}
T {VPWR} -22 -94 0 1 0.15 0.15 {}
L 4 20 -60 20 -80 {}
B 5 17.5 -82.5 22.5 -77.5 {name=VPB dir=inout sim_pinnumber=8}
T {VPB} 22 -94 0 0 0.15 0.15 {}
L 4 -20 60 -20 80 {}
B 5 -22.5 77.5 -17.5 82.5 {name=VGND dir=inout sim_pinnumber=6}
T {VGND} -22 83 0 1 0.15 0.15 {}
L 4 20 60 20 80 {}
B 5 17.5 77.5 22.5 82.5 {name=VNB dir=inout sim_pinnumber=7}
T {VNB} 22 83 0 0 0.15 0.15 {}
T {@name} 55 65 0 0 0.2 0.2 {}
T {@symname} -50 -80 0 0 0.2 0.2 {}
