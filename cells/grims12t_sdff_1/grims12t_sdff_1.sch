v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {grims12t_sdff_1: scan flop, Q <= SE ? SI : D on CLK rise (candidate G: AOI22 input, clocked feedback)} -200 -480 0 0 0.4 0.4 {}
N -20 0 -60 0 {lab=SE}
N 20 0 60 0 {lab=VPB}
N 20 -30 20 -60 {lab=VPWR}
N 20 30 20 60 {lab=seb}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MSEP
W=0.42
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
N 240 0 200 0 {lab=SE}
N 280 0 320 0 {lab=VNB}
N 280 -30 280 -60 {lab=seb}
N 280 30 280 60 {lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MSEN
W=0.42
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
N 500 0 460 0 {lab=D}
N 540 0 580 0 {lab=VNB}
N 540 -30 540 -60 {lab=xb}
N 540 30 540 60 {lab=na}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MADN
W=0.42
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
N 760 0 720 0 {lab=D}
N 800 0 840 0 {lab=VPB}
N 800 -30 800 -60 {lab=pa}
N 800 30 800 60 {lab=xb}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 780 0 0 0 {name=MADP
W=0.64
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
N 1020 0 980 0 {lab=SI}
N 1060 0 1100 0 {lab=VNB}
N 1060 -30 1060 -60 {lab=xb}
N 1060 30 1060 60 {lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MASN
W=0.42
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
N 1280 0 1240 0 {lab=SI}
N 1320 0 1360 0 {lab=VPB}
N 1320 -30 1320 -60 {lab=VPWR}
N 1320 30 1320 60 {lab=pa}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 0 0 0 {name=MASP
W=0.64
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
N -20 200 -60 200 {lab=seb}
N 20 200 60 200 {lab=VPB}
N 20 170 20 140 {lab=pa}
N 20 230 20 260 {lab=xb}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 200 0 0 {name=MABP
W=0.64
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
N 240 200 200 200 {lab=seb}
N 280 200 320 200 {lab=VNB}
N 280 170 280 140 {lab=na}
N 280 230 280 260 {lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 0 {name=MABN
W=0.42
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
N 500 200 460 200 {lab=CLK}
N 540 200 580 200 {lab=VPB}
N 540 170 540 140 {lab=VPWR}
N 540 230 540 260 {lab=ckb}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=MCKP
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 760 200 720 200 {lab=CLK}
N 800 200 840 200 {lab=VNB}
N 800 170 800 140 {lab=ckb}
N 800 230 800 260 {lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 780 200 0 0 {name=MCKN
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
N 1020 200 980 200 {lab=ckb}
N 1060 200 1100 200 {lab=VNB}
N 1060 170 1060 140 {lab=m}
N 1060 230 1060 260 {lab=xb}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MTMN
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
N 1280 200 1240 200 {lab=CLK}
N 1320 200 1360 200 {lab=VPB}
N 1320 170 1320 140 {lab=xb}
N 1320 230 1320 260 {lab=m}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=MTMP
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -20 400 -60 400 {lab=m}
N 20 400 60 400 {lab=VPB}
N 20 370 20 340 {lab=VPWR}
N 20 430 20 460 {lab=mb}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 400 0 0 {name=MIMP
W=0.42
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
N 240 400 200 400 {lab=m}
N 280 400 320 400 {lab=VNB}
N 280 370 280 340 {lab=mb}
N 280 430 280 460 {lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=MIMN
W=0.42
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
N 500 400 460 400 {lab=mb}
N 540 400 580 400 {lab=VPB}
N 540 370 540 340 {lab=VPWR}
N 540 430 540 460 {lab=fmp}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 400 0 0 {name=MFMP1
W=0.42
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
N 760 400 720 400 {lab=ckb}
N 800 400 840 400 {lab=VPB}
N 800 370 800 340 {lab=fmp}
N 800 430 800 460 {lab=m}
C {sky130_fd_pr/pfet_01v8.sym} 780 400 0 0 {name=MFMP2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1020 400 980 400 {lab=CLK}
N 1060 400 1100 400 {lab=VNB}
N 1060 370 1060 340 {lab=m}
N 1060 430 1060 460 {lab=fmn}
C {sky130_fd_pr/nfet_01v8.sym} 1040 400 0 0 {name=MFMN2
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
N 1280 400 1240 400 {lab=mb}
N 1320 400 1360 400 {lab=VNB}
N 1320 370 1320 340 {lab=fmn}
N 1320 430 1320 460 {lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=MFMN1
W=0.42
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
N -20 600 -60 600 {lab=CLK}
N 20 600 60 600 {lab=VNB}
N 20 570 20 540 {lab=s}
N 20 630 20 660 {lab=mb}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MTSN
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
N 240 600 200 600 {lab=ckb}
N 280 600 320 600 {lab=VPB}
N 280 570 280 540 {lab=mb}
N 280 630 280 660 {lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 260 600 0 0 {name=MTSP
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 500 600 460 600 {lab=s}
N 540 600 580 600 {lab=VPB}
N 540 570 540 540 {lab=VPWR}
N 540 630 540 660 {lab=sb}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 600 0 0 {name=MISP
W=0.42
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
N 760 600 720 600 {lab=s}
N 800 600 840 600 {lab=VNB}
N 800 570 800 540 {lab=sb}
N 800 630 800 660 {lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 780 600 0 0 {name=MISN
W=0.42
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
N 1020 600 980 600 {lab=sb}
N 1060 600 1100 600 {lab=VPB}
N 1060 570 1060 540 {lab=VPWR}
N 1060 630 1060 660 {lab=fsp}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1040 600 0 0 {name=MFSP1
W=0.42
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
N 1280 600 1240 600 {lab=CLK}
N 1320 600 1360 600 {lab=VPB}
N 1320 570 1320 540 {lab=fsp}
N 1320 630 1320 660 {lab=s}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=MFSP2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -20 800 -60 800 {lab=ckb}
N 20 800 60 800 {lab=VNB}
N 20 770 20 740 {lab=s}
N 20 830 20 860 {lab=fsn}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MFSN2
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
N 240 800 200 800 {lab=sb}
N 280 800 320 800 {lab=VNB}
N 280 770 280 740 {lab=fsn}
N 280 830 280 860 {lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 260 800 0 0 {name=MFSN1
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
N 500 800 460 800 {lab=sb}
N 540 800 580 800 {lab=VPB}
N 540 770 540 740 {lab=VPWR}
N 540 830 540 860 {lab=Q}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 800 0 0 {name=MIQP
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
N 760 800 720 800 {lab=sb}
N 800 800 840 800 {lab=VNB}
N 800 770 800 740 {lab=Q}
N 800 830 800 860 {lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 780 800 0 0 {name=MIQN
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
N 1020 800 980 800 {lab=SE}
N 1060 800 1100 800 {lab=VNB}
N 1060 770 1060 740 {lab=nb}
N 1060 830 1060 860 {lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=MAEN
W=0.42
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
N 1280 800 1240 800 {lab=SE}
N 1320 800 1360 800 {lab=VPB}
N 1320 770 1320 740 {lab=VPWR}
N 1320 830 1320 860 {lab=pa}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 800 0 0 {name=MAEP
W=0.64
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
C {lab_pin.sym} -60 0 0 0 {name=l0_G sig_type=std_logic lab=SE}
C {lab_pin.sym} 60 0 2 0 {name=l0_B sig_type=std_logic lab=VPB}
C {lab_pin.sym} 20 -60 1 0 {name=l0_S sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 20 60 3 0 {name=l0_D sig_type=std_logic lab=seb}
C {lab_pin.sym} 200 0 0 0 {name=l1_G sig_type=std_logic lab=SE}
C {lab_pin.sym} 320 0 2 0 {name=l1_B sig_type=std_logic lab=VNB}
C {lab_pin.sym} 280 -60 1 0 {name=l1_D sig_type=std_logic lab=seb}
C {lab_pin.sym} 280 60 3 0 {name=l1_S sig_type=std_logic lab=VGND}
C {lab_pin.sym} 460 0 0 0 {name=l2_G sig_type=std_logic lab=D}
C {lab_pin.sym} 580 0 2 0 {name=l2_B sig_type=std_logic lab=VNB}
C {lab_pin.sym} 540 -60 1 0 {name=l2_D sig_type=std_logic lab=xb}
C {lab_pin.sym} 540 60 3 0 {name=l2_S sig_type=std_logic lab=na}
C {lab_pin.sym} 720 0 0 0 {name=l3_G sig_type=std_logic lab=D}
C {lab_pin.sym} 840 0 2 0 {name=l3_B sig_type=std_logic lab=VPB}
C {lab_pin.sym} 800 -60 1 0 {name=l3_S sig_type=std_logic lab=pa}
C {lab_pin.sym} 800 60 3 0 {name=l3_D sig_type=std_logic lab=xb}
C {lab_pin.sym} 980 0 0 0 {name=l4_G sig_type=std_logic lab=SI}
C {lab_pin.sym} 1100 0 2 0 {name=l4_B sig_type=std_logic lab=VNB}
C {lab_pin.sym} 1060 -60 1 0 {name=l4_D sig_type=std_logic lab=xb}
C {lab_pin.sym} 1060 60 3 0 {name=l4_S sig_type=std_logic lab=nb}
C {lab_pin.sym} 1240 0 0 0 {name=l5_G sig_type=std_logic lab=SI}
C {lab_pin.sym} 1360 0 2 0 {name=l5_B sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1320 -60 1 0 {name=l5_S sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1320 60 3 0 {name=l5_D sig_type=std_logic lab=pa}
C {lab_pin.sym} -60 200 0 0 {name=l6_G sig_type=std_logic lab=seb}
C {lab_pin.sym} 60 200 2 0 {name=l6_B sig_type=std_logic lab=VPB}
C {lab_pin.sym} 20 140 1 0 {name=l6_S sig_type=std_logic lab=pa}
C {lab_pin.sym} 20 260 3 0 {name=l6_D sig_type=std_logic lab=xb}
C {lab_pin.sym} 200 200 0 0 {name=l7_G sig_type=std_logic lab=seb}
C {lab_pin.sym} 320 200 2 0 {name=l7_B sig_type=std_logic lab=VNB}
C {lab_pin.sym} 280 140 1 0 {name=l7_D sig_type=std_logic lab=na}
C {lab_pin.sym} 280 260 3 0 {name=l7_S sig_type=std_logic lab=VGND}
C {lab_pin.sym} 460 200 0 0 {name=l8_G sig_type=std_logic lab=CLK}
C {lab_pin.sym} 580 200 2 0 {name=l8_B sig_type=std_logic lab=VPB}
C {lab_pin.sym} 540 140 1 0 {name=l8_S sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 540 260 3 0 {name=l8_D sig_type=std_logic lab=ckb}
C {lab_pin.sym} 720 200 0 0 {name=l9_G sig_type=std_logic lab=CLK}
C {lab_pin.sym} 840 200 2 0 {name=l9_B sig_type=std_logic lab=VNB}
C {lab_pin.sym} 800 140 1 0 {name=l9_D sig_type=std_logic lab=ckb}
C {lab_pin.sym} 800 260 3 0 {name=l9_S sig_type=std_logic lab=VGND}
C {lab_pin.sym} 980 200 0 0 {name=l10_G sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1100 200 2 0 {name=l10_B sig_type=std_logic lab=VNB}
C {lab_pin.sym} 1060 140 1 0 {name=l10_D sig_type=std_logic lab=m}
C {lab_pin.sym} 1060 260 3 0 {name=l10_S sig_type=std_logic lab=xb}
C {lab_pin.sym} 1240 200 0 0 {name=l11_G sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1360 200 2 0 {name=l11_B sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1320 140 1 0 {name=l11_S sig_type=std_logic lab=xb}
C {lab_pin.sym} 1320 260 3 0 {name=l11_D sig_type=std_logic lab=m}
C {lab_pin.sym} -60 400 0 0 {name=l12_G sig_type=std_logic lab=m}
C {lab_pin.sym} 60 400 2 0 {name=l12_B sig_type=std_logic lab=VPB}
C {lab_pin.sym} 20 340 1 0 {name=l12_S sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 20 460 3 0 {name=l12_D sig_type=std_logic lab=mb}
C {lab_pin.sym} 200 400 0 0 {name=l13_G sig_type=std_logic lab=m}
C {lab_pin.sym} 320 400 2 0 {name=l13_B sig_type=std_logic lab=VNB}
C {lab_pin.sym} 280 340 1 0 {name=l13_D sig_type=std_logic lab=mb}
C {lab_pin.sym} 280 460 3 0 {name=l13_S sig_type=std_logic lab=VGND}
C {lab_pin.sym} 460 400 0 0 {name=l14_G sig_type=std_logic lab=mb}
C {lab_pin.sym} 580 400 2 0 {name=l14_B sig_type=std_logic lab=VPB}
C {lab_pin.sym} 540 340 1 0 {name=l14_S sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 540 460 3 0 {name=l14_D sig_type=std_logic lab=fmp}
C {lab_pin.sym} 720 400 0 0 {name=l15_G sig_type=std_logic lab=ckb}
C {lab_pin.sym} 840 400 2 0 {name=l15_B sig_type=std_logic lab=VPB}
C {lab_pin.sym} 800 340 1 0 {name=l15_S sig_type=std_logic lab=fmp}
C {lab_pin.sym} 800 460 3 0 {name=l15_D sig_type=std_logic lab=m}
C {lab_pin.sym} 980 400 0 0 {name=l16_G sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1100 400 2 0 {name=l16_B sig_type=std_logic lab=VNB}
C {lab_pin.sym} 1060 340 1 0 {name=l16_D sig_type=std_logic lab=m}
C {lab_pin.sym} 1060 460 3 0 {name=l16_S sig_type=std_logic lab=fmn}
C {lab_pin.sym} 1240 400 0 0 {name=l17_G sig_type=std_logic lab=mb}
C {lab_pin.sym} 1360 400 2 0 {name=l17_B sig_type=std_logic lab=VNB}
C {lab_pin.sym} 1320 340 1 0 {name=l17_D sig_type=std_logic lab=fmn}
C {lab_pin.sym} 1320 460 3 0 {name=l17_S sig_type=std_logic lab=VGND}
C {lab_pin.sym} -60 600 0 0 {name=l18_G sig_type=std_logic lab=CLK}
C {lab_pin.sym} 60 600 2 0 {name=l18_B sig_type=std_logic lab=VNB}
C {lab_pin.sym} 20 540 1 0 {name=l18_D sig_type=std_logic lab=s}
C {lab_pin.sym} 20 660 3 0 {name=l18_S sig_type=std_logic lab=mb}
C {lab_pin.sym} 200 600 0 0 {name=l19_G sig_type=std_logic lab=ckb}
C {lab_pin.sym} 320 600 2 0 {name=l19_B sig_type=std_logic lab=VPB}
C {lab_pin.sym} 280 540 1 0 {name=l19_S sig_type=std_logic lab=mb}
C {lab_pin.sym} 280 660 3 0 {name=l19_D sig_type=std_logic lab=s}
C {lab_pin.sym} 460 600 0 0 {name=l20_G sig_type=std_logic lab=s}
C {lab_pin.sym} 580 600 2 0 {name=l20_B sig_type=std_logic lab=VPB}
C {lab_pin.sym} 540 540 1 0 {name=l20_S sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 540 660 3 0 {name=l20_D sig_type=std_logic lab=sb}
C {lab_pin.sym} 720 600 0 0 {name=l21_G sig_type=std_logic lab=s}
C {lab_pin.sym} 840 600 2 0 {name=l21_B sig_type=std_logic lab=VNB}
C {lab_pin.sym} 800 540 1 0 {name=l21_D sig_type=std_logic lab=sb}
C {lab_pin.sym} 800 660 3 0 {name=l21_S sig_type=std_logic lab=VGND}
C {lab_pin.sym} 980 600 0 0 {name=l22_G sig_type=std_logic lab=sb}
C {lab_pin.sym} 1100 600 2 0 {name=l22_B sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1060 540 1 0 {name=l22_S sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1060 660 3 0 {name=l22_D sig_type=std_logic lab=fsp}
C {lab_pin.sym} 1240 600 0 0 {name=l23_G sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1360 600 2 0 {name=l23_B sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1320 540 1 0 {name=l23_S sig_type=std_logic lab=fsp}
C {lab_pin.sym} 1320 660 3 0 {name=l23_D sig_type=std_logic lab=s}
C {lab_pin.sym} -60 800 0 0 {name=l24_G sig_type=std_logic lab=ckb}
C {lab_pin.sym} 60 800 2 0 {name=l24_B sig_type=std_logic lab=VNB}
C {lab_pin.sym} 20 740 1 0 {name=l24_D sig_type=std_logic lab=s}
C {lab_pin.sym} 20 860 3 0 {name=l24_S sig_type=std_logic lab=fsn}
C {lab_pin.sym} 200 800 0 0 {name=l25_G sig_type=std_logic lab=sb}
C {lab_pin.sym} 320 800 2 0 {name=l25_B sig_type=std_logic lab=VNB}
C {lab_pin.sym} 280 740 1 0 {name=l25_D sig_type=std_logic lab=fsn}
C {lab_pin.sym} 280 860 3 0 {name=l25_S sig_type=std_logic lab=VGND}
C {lab_pin.sym} 460 800 0 0 {name=l26_G sig_type=std_logic lab=sb}
C {lab_pin.sym} 580 800 2 0 {name=l26_B sig_type=std_logic lab=VPB}
C {lab_pin.sym} 540 740 1 0 {name=l26_S sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 540 860 3 0 {name=l26_D sig_type=std_logic lab=Q}
C {lab_pin.sym} 720 800 0 0 {name=l27_G sig_type=std_logic lab=sb}
C {lab_pin.sym} 840 800 2 0 {name=l27_B sig_type=std_logic lab=VNB}
C {lab_pin.sym} 800 740 1 0 {name=l27_D sig_type=std_logic lab=Q}
C {lab_pin.sym} 800 860 3 0 {name=l27_S sig_type=std_logic lab=VGND}
C {lab_pin.sym} 980 800 0 0 {name=l28_G sig_type=std_logic lab=SE}
C {lab_pin.sym} 1100 800 2 0 {name=l28_B sig_type=std_logic lab=VNB}
C {lab_pin.sym} 1060 740 1 0 {name=l28_D sig_type=std_logic lab=nb}
C {lab_pin.sym} 1060 860 3 0 {name=l28_S sig_type=std_logic lab=VGND}
C {lab_pin.sym} 1240 800 0 0 {name=l29_G sig_type=std_logic lab=SE}
C {lab_pin.sym} 1360 800 2 0 {name=l29_B sig_type=std_logic lab=VPB}
C {lab_pin.sym} 1320 740 1 0 {name=l29_S sig_type=std_logic lab=VPWR}
C {lab_pin.sym} 1320 860 3 0 {name=l29_D sig_type=std_logic lab=pa}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=CLK}
C {ipin.sym} -200 -340 0 0 {name=p2 lab=D}
C {ipin.sym} -200 -280 0 0 {name=p3 lab=SE}
C {ipin.sym} -200 -220 0 0 {name=p4 lab=SI}
C {iopin.sym} 1700 -160 0 0 {name=p5 lab=VGND}
C {iopin.sym} 1700 -100 0 0 {name=p6 lab=VNB}
C {iopin.sym} 1700 -40 0 0 {name=p7 lab=VPB}
C {iopin.sym} 1700 20 0 0 {name=p8 lab=VPWR}
C {opin.sym} 1700 80 0 0 {name=p9 lab=Q}
