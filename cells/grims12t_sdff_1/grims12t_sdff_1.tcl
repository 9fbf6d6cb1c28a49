# grims12t_sdff_1: scan flop, Q <= SE ? SI : D on CLK rise. 22 sites.
# Circuit: candidate C36 (candidates/sdff_clocked36.spice): clocked tristate
# feedback in both latches, every clocked nfet W = 0.36 (special_nfet_01v8).
# Run from the project root through tech/batch.tcl (make mag).
# Writes cells/grims12t_sdff_1/grims12t_sdff_1.mag, or $GRIMS_MAG_DIR/grims12t_sdff_1.mag.
#
# Rows: every nfet in one row near VGND (y 0.30 to 0.72; clocked nfets 0.34 to
# 0.70; IQN to 0.95); the five clocked pfets (pfet_01v8) in a low pfet row
# (y 2.145 to 2.565); the hvt pfets in a high row (y 3.36 to 3.78, 0.64 um
# devices from 3.14, IQP 2.845 to 3.845). One HVTP band covers the high row,
# 0.395 um above the low row (hvtp.4: 0.36), with a box under IQP.
# Columns, left to right: scan mux, SE inverter, I1, master (TM, FM2, FM1, IM),
# slave (TS, FS2, FS1, IS), output IQ, clock inverter CK.
# Each clocked column is one poly line from the nfet to the low pfet row: in the
# master TMN and FMP2 (ckb), FMN2 and TMP (CLK); in the slave TSN and FSP2
# (CLK), FSN2 and TSP (ckb). So the low row holds fmp | m | xb and fsp | s | mb,
# the nfet row xb | m | fmn and mb | s | fsn: xb and mb cross on met1 (y 2.355).
# met1 also carries x to I1, CLK (y 1.42) and ckb (y 1.825), and ends 0.43 um or
# more left of the CLK access point (9.89, 2.89).

source tech/draw.tcl
tech unlock *
set ports {CLK D SE SI VGND VNB VPB VPWR Q}
set w [grims_begin grims12t_sdff_1 22 cells/grims12t_sdff_1/grims12t_sdff_1.tcl]
grims_well_bands $w
grims_rails $w

# A 0.17 um contact (ndc, pdc, pc) centred on (cx, cy).
proc sdff_licon {layer cx cy} {
    grims_rect $layer [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
}
# An mcon on (cx, cy) with its met1 pad, 0.06 um enclosure along DIR (x or y).
proc sdff_mcon {cx cy dir} {
    grims_rect mcon [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
    if {$dir eq "x"} {
        grims_rect metal1 [expr {$cx - 0.145}] [expr {$cy - 0.115}] [expr {$cx + 0.145}] [expr {$cy + 0.115}]
    } else {
        grims_rect metal1 [expr {$cx - 0.115}] [expr {$cy - 0.145}] [expr {$cx + 0.115}] [expr {$cy + 0.145}]
    }
}
# A vertical li1 strap 0.17 um wide on x = cx from y1 to y2.
proc sdff_strap {cx y1 y2} {
    grims_rect locali [expr {$cx - 0.085}] $y1 [expr {$cx + 0.085}] $y2
}
# li1 over a poly contact on (cx, cy), 0.08 um past it along DIR (x or y).
proc sdff_pcli {cx cy dir} {
    if {$dir eq "x"} {
        grims_rect locali [expr {$cx - 0.165}] [expr {$cy - 0.085}] [expr {$cx + 0.165}] [expr {$cy + 0.085}]
    } else {
        grims_rect locali [expr {$cx - 0.085}] [expr {$cy - 0.165}] [expr {$cx + 0.085}] [expr {$cy + 0.165}]
    }
}

# Row heights (diffusion y) and contact rows (licon centre y).
set n1 0.30; set n2 0.72; set s1 0.34; set s2 0.70; set nc 0.575
set l1 2.145; set l2 2.565; set lc 2.355
set p2 3.78; set p42 3.36; set p64 3.14; set pc 3.505
set q1 2.845; set q2 3.845
# Clock lines (met1) and the crossing jumpers.
set yclk 1.42; set yckb 1.825; set yjump 2.355

# ---- Diffusion ----
# nfet row: mux | SE inverter, I1, master, slave | IQ (0.65 um), CK.
# Clocked nfets (0.36 um) lie in narrower stretches; each step is 0.25 um or
# more from a 0.42 um gate (poly.7) and 0.075 um from a 0.36 um gate's poly.
grims_rect ndiff 0.135 $n1 1.775 $n2
grims_rect ndiff 2.045 $n1 3.55 $n2
grims_rect ndiff 3.55 $s1 4.52 $s2
grims_rect ndiff 4.52 $n1 5.90 $n2
grims_rect ndiff 5.90 $s1 6.86 $s2
grims_rect ndiff 6.86 $n1 8.14 $n2
grims_rect ndiff 8.41 $n1 9.20 0.95
grims_rect ndiff 9.20 $s1 9.78 $s2
# Clocked pfets: FMP2, TMP (fmp, m, xb) | TSP, FSP2 (fsp, s, mb) | CKP (VPWR, ckb).
grims_rect pdiff 3.545 $l1 4.665 $l2
grims_rect pdiff 5.86 $l1 6.98 $l2
grims_rect pdiff 8.96 $l1 9.76 $l2
# hvt pfets: mux | SEP, I1P (0.64) | FMP1, IMP (0.64) | FSP1, ISP (0.64) | IQP (1.0).
grims_rect pdiff 0.135 $p42 1.775 $p2
grims_rect pdiff 2.045 $p42 3.475 $p2
grims_rect pdiff 2.805 $p64 3.475 $p42
grims_rect pdiff 4.56 $p42 5.80 $p2
grims_rect pdiff 5.115 $p64 5.80 $p42
grims_rect pdiff 6.91 $p42 8.14 $p2
grims_rect pdiff 7.465 $p64 8.14 $p42
grims_rect pdiff 8.41 $q1 9.21 $q2

# ---- Poly ----
# Full columns from the nfet row to the hvt row: SE inverter, I1, FM1, IM, FS1, IS, IQ.
foreach {x1 x2} {2.515 2.665  3.0 3.15  4.83 4.98  5.25 5.40  7.18 7.33  7.60 7.75} {
    grims_rect poly $x1 0.17 $x2 3.91
}
grims_rect poly 8.67 0.17 8.82 3.975
# Clocked columns from the nfet row to the low row: TM/FM2 pair, TS/FS2 pair;
# CK runs on above the low row to the CLK pin contact.
foreach {x1 x2} {3.825 3.975  4.245 4.395  6.14 6.29  6.56 6.71} {
    grims_rect poly $x1 0.17 $x2 2.695
}
grims_rect poly 9.35 0.17 9.50 3.055
# Mux: a1 (n seb, p SE) at x 0.525-0.675, a2 (n SE, p seb) at x 1.21-1.36.
# seb: a1n up to a jog at y 1.53-1.68 that joins a2p and runs under the SI and
# seb straps to a contact on the seb strap. SE: a2n up to a contact at y 1.0
# and a bridge at y 0.925-1.075 to the SE inverter's gate; a1p down to a
# contact at y 2.21.
grims_rect poly 0.525 0.17 0.675 1.68
grims_rect poly 0.525 1.53 2.305 1.68
grims_rect poly 1.21 1.53 1.36 3.91
grims_rect poly 2.035 1.44 2.305 1.77
grims_rect poly 1.21 0.17 1.36 1.165
grims_rect poly 1.15 0.835 1.42 1.165
grims_rect poly 1.36 0.925 2.665 1.075
grims_rect poly 0.525 2.045 0.675 3.91
grims_rect poly 0.465 2.045 0.735 2.375
# SE pin contact on the SE inverter gate; x contact on I1's gate.
grims_rect poly 2.395 2.045 2.665 2.375
grims_rect poly 2.875 1.66 3.15 1.99
# Gate contact pads: ckb tab left of TM, CLK pad right of FM2 (CLK line);
# mb on FM1, m on IM; CLK tab left of TS, ckb pad right of FS2; sb on FS1, s on IS;
# sb tab from IQ under the Q strap to the sb strap; CLK tab left of CK (CLK
# line) and CLK pin pad right of CK above the low row.
grims_rect poly 3.60 1.66 3.825 1.99
grims_rect poly 4.245 1.255 4.585 1.585
grims_rect poly 4.77 1.70 5.04 2.03
grims_rect poly 5.19 0.83 5.46 1.16
grims_rect poly 5.915 1.255 6.14 1.585
grims_rect poly 6.56 1.66 6.90 1.99
grims_rect poly 7.12 1.315 7.39 1.645
grims_rect poly 7.54 0.83 7.81 1.16
grims_rect poly 7.96 1.45 8.67 1.78
grims_rect poly 9.08 1.255 9.35 1.585
grims_rect poly 9.50 2.725 9.935 3.055

# ---- Devices ----
foreach x1 {0.525 1.21 2.515 3.0 4.83 5.25 7.18 7.60} {
    grims_rect scnfet $x1 $n1 [expr {$x1 + 0.15}] $n2
}
foreach x1 {3.825 4.245 6.14 6.56 9.35} {
    grims_rect scnfet $x1 $s1 [expr {$x1 + 0.15}] $s2
    grims_rect scpfet $x1 $l1 [expr {$x1 + 0.15}] $l2
}
grims_rect scnfet 8.67 $n1 8.82 0.95
foreach {x1 y1} {0.525 3.36  1.21 3.36  2.515 3.36  3.0 3.14  4.83 3.36  5.25 3.14  7.18 3.36  7.60 3.14} {
    grims_rect scpfethvt $x1 $y1 [expr {$x1 + 0.15}] $p2
}
grims_rect scpfethvt 8.67 $q1 8.82 $q2

# ---- Diffusion contacts ----
foreach x {0.26 0.94 1.65 2.17 2.805 3.35 4.11 5.115 5.665 6.425 7.465 8.015 8.535 9.085 9.635} {
    sdff_licon ndc $x $nc
}
foreach x {3.69 4.11 4.53 6.005 6.425 6.845 9.085 9.635} {
    sdff_licon pdc $x $lc
}
foreach x {0.26 0.94 1.65 2.17 2.805 3.35 4.695 5.115 5.665 7.045 7.465 8.015 8.535 9.085} {
    sdff_licon pdc $x $pc
}

# ---- Poly contacts ----
foreach {x y} {2.17 1.605  1.285 1.0  0.60 2.21  2.53 2.21  3.01 1.825
               3.735 1.825  4.45 1.42  4.905 1.865  5.325 0.995
               6.05 1.42  6.765 1.825  7.255 1.48  7.675 0.995
               8.095 1.615  9.215 1.42  9.80 2.89} {
    sdff_licon pc $x $y
}

# ---- li1 ----
# Rail contacts: nfet sources to VGND, pfet sources to VPWR.
foreach x {2.805 9.085} { sdff_strap $x 0 0.74 }
# Beside the IM and IS gate contacts the li1 covers the contact across, so it stops lower.
foreach x {5.115 7.465} { grims_rect locali [expr {$x - 0.165}] 0 [expr {$x + 0.165}] 0.66 }
foreach x {2.805 5.115 7.465} { sdff_strap $x 3.34 4.08 }
sdff_strap 9.085 2.19 4.08
# Mux and input straps (D, SI, seb, xb), nfet row to hvt row.
grims_rect locali 0.145 0.41 0.345 3.67
sdff_strap 1.65 0.41 3.67
grims_rect locali 1.525 3.145 1.735 3.315
foreach x {2.17 3.35} { sdff_strap $x 0.41 3.67 }
# x: li1 pads under the met1 that joins the mux to I1.
sdff_strap 0.94 0.41 0.80
sdff_strap 0.94 3.34 3.67
# SE: a1p and a2n contacts joined over the x column; the SE pin pad on the inverter gate.
grims_rect locali 0.515 2.045 0.685 2.375
grims_rect locali 0.515 2.125 1.37 2.295
grims_rect locali 1.20 0.835 1.37 2.295
grims_rect locali 2.445 2.045 2.615 2.375
grims_rect locali 2.925 1.66 3.095 1.99
# Master: m from the nfet row to the low row and on to IM's gate (y 0.87-1.04);
# fmp from the low row over m and xb to FMP1; mb from IM's drains to FM1's gate
# (y 1.78-1.95) and to the jumper; xb low pad for the jumper.
sdff_strap 4.11 0.41 2.52
grims_rect locali 4.025 0.87 5.41 1.04
sdff_pcli 5.325 0.995 y
sdff_strap 3.69 2.19 2.86
grims_rect locali 3.605 2.69 4.78 2.86
sdff_strap 4.695 2.69 3.67
sdff_strap 5.665 0.41 3.67
sdff_pcli 4.905 1.865 y
grims_rect locali 4.82 1.78 5.75 1.95
sdff_strap 4.53 2.19 2.52
sdff_pcli 3.735 1.825 y
sdff_pcli 4.45 1.42 y
# Slave: the same with s, fsp, sb; sb from IS's drains to FS1's gate (y 1.395-1.565)
# and, through IQ's tab, to IQ's gate.
sdff_strap 6.425 0.41 2.52
grims_rect locali 6.34 0.87 7.76 1.04
sdff_pcli 7.675 0.995 y
sdff_strap 6.005 2.19 2.86
grims_rect locali 5.92 2.69 7.13 2.86
sdff_strap 7.045 2.69 3.67
sdff_strap 8.015 0.41 3.67
sdff_pcli 7.255 1.48 y
grims_rect locali 7.17 1.395 8.10 1.565
sdff_pcli 8.095 1.615 y
sdff_strap 6.845 2.19 2.52
sdff_pcli 6.05 1.42 y
sdff_pcli 6.765 1.825 y
# Output: Q strap 0.195 um wide, over the track x = 8.51.
grims_rect locali 8.425 0.41 8.62 3.67
# CK: ckb from the nfet row to the low row, with a pad left to the ckb line's
# contact; the CLK line's contact on CK's left tab; the CLK pin above the low row,
# its npc 0.27 um or more from a mirrored neighbour's.
sdff_strap 9.635 0.41 2.52
grims_rect locali 9.15 1.74 9.72 1.91
sdff_pcli 9.215 1.42 x
grims_rect locali 9.715 2.725 9.975 3.055

# ---- met1 ----
# x: mux x contacts to I1's gate (y 1.825).
sdff_mcon 0.94 0.645 y
sdff_mcon 0.94 3.505 y
grims_rect metal1 0.87 0.50 1.01 3.65
grims_rect metal1 0.87 1.74 3.155 1.91
sdff_mcon 3.01 1.825 x
# CLK line: FM2/TM, TS/FS2 and CK gates.
foreach x {4.45 6.05 9.215} { sdff_mcon $x $yclk x }
grims_rect metal1 4.305 1.305 9.36 1.535
# ckb line: TM/FM2 and FS2/TS gates, CK's output.
foreach x {3.735 6.765} { sdff_mcon $x $yckb x }
sdff_mcon 9.235 $yckb y
grims_rect metal1 3.59 1.71 9.35 1.94
# Jumpers: xb (I1 to TMP), mb (IM to TSP).
foreach x {3.35 4.53 5.665 6.845} { sdff_mcon $x $yjump x }
grims_rect metal1 3.205 2.24 4.675 2.47
grims_rect metal1 5.52 2.24 6.99 2.47

# ---- Implants: NSDM and PSDM bands as grims_wells; HVTP over the hvt row and IQP only ----
set grims_hints [list NSDM [list 0 0 $w $GRIMS_IMPLANT_Y] PSDM [list 0 $GRIMS_IMPLANT_Y $w $GRIMS_CELL_H] \
    HVTP [list 0 2.96 $w $GRIMS_CELL_H 8.49 2.665 9.00 2.96]]

# ---- Pins (li1), access points on the track grid ----
grims_pin CLK locali 9.715 2.725 9.975 3.055 [expr {[lsearch $ports CLK] + 1}] input clock
grims_pin D locali 0.145 0.41 0.345 3.67 [expr {[lsearch $ports D] + 1}] input signal
grims_pin SE locali 2.445 2.045 2.615 2.375 [expr {[lsearch $ports SE] + 1}] input signal
grims_pin SI locali 1.525 3.145 1.735 3.315 [expr {[lsearch $ports SI] + 1}] input signal
grims_pin Q locali 8.425 0.41 8.62 3.67 [expr {[lsearch $ports Q] + 1}] output signal
grims_supply_pins $w $ports
grims_save [grims_mag_path grims12t_sdff_1] $w
