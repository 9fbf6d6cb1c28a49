v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {R2 good: nfet W 0.36 um < 0.42 um, model=special_nfet_01v8} -140 -110 0 0 0.3 0.3 {}
N -80 0 -20 0 {lab=G}
N 20 -60 20 -30 {lab=D}
N 20 30 20 60 {lab=S}
N 20 0 80 0 {lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=0.36
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=special_nfet_01v8
spiceprefix=X
}
C {iopin.sym} 20 -60 0 0 {name=p1 lab=D}
C {ipin.sym} -80 0 0 0 {name=p2 lab=G}
C {iopin.sym} 20 60 0 0 {name=p3 lab=S}
C {iopin.sym} 80 0 0 0 {name=p4 lab=B}
