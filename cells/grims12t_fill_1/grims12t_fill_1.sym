v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -20 20 -20 {}
L 4 20 -20 20 20 {}
L 4 20 20 -20 20 {}
L 4 -20 20 -20 -20 {}
L 4 0 -40 0 -20 {}
L 4 0 20 0 40 {}
L 4 -10 -10 10 -10 {}
L 4 -10 10 10 10 {}
B 5 -2.5 37.5 2.5 42.5 {name=VGND dir=inout sim_pinnumber=1}
B 5 -2.5 -42.5 2.5 -37.5 {name=VPWR dir=inout sim_pinnumber=2}
T {VPWR} 5 -40 0 0 0.15 0.15 {}
T {VGND} 5 30 0 0 0.15 0.15 {}
T {FILL} 0 -6 0 0 0.2 0.2 {hcenter=true}
T {@name} 25 -10 0 0 0.2 0.2 {}
T {@symname} 25 5 0 0 0.2 0.2 {}
