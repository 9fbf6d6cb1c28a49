v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {grims12t_inv_1: Y = !A} -140 -190 0 0 0.4 0.4 {}
N -120 0 -60 0 {lab=A}
N -60 -60 -60 0 {lab=A}
N -60 0 -60 60 {lab=A}
N -60 -60 -20 -60 {lab=A}
N -60 60 -20 60 {lab=A}
N 20 -30 20 0 {lab=Y}
N 20 0 20 30 {lab=Y}
N 20 0 140 0 {lab=Y}
N 20 -120 20 -90 {lab=VPWR}
N 20 -120 80 -120 {lab=VPWR}
N 20 -60 80 -60 {lab=VPB}
N 20 60 80 60 {lab=VNB}
N 20 90 20 120 {lab=VGND}
N 20 120 80 120 {lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -60 0 0 {name=M2
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M1
W=0.65
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {ipin.sym} -120 0 0 0 {name=p1 lab=A}
C {iopin.sym} 80 120 0 0 {name=p2 lab=VGND}
C {iopin.sym} 80 60 0 0 {name=p3 lab=VNB}
C {iopin.sym} 80 -60 0 0 {name=p4 lab=VPB}
C {iopin.sym} 80 -120 0 0 {name=p5 lab=VPWR}
C {opin.sym} 140 0 0 0 {name=p6 lab=Y}
