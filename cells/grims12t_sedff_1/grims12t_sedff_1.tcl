# grims12t_sedff_1: scan-enable flop, Q <= SE ? SI : (DE ? D : Q) on CLK rise

source tech/draw.tcl
source tech/flopcore.tcl
tech unlock *
set ports {CLK D DE SE SI VGND VNB VPB VPWR Q}
set w [grims_begin grims12t_sedff_1 22 cells/grims12t_sedff_1/grims12t_sedff_1.tcl]
grims_well_bands $w
grims_rails $w

# CLK strap on track 14
set xs 6.67

# Mux columns: contacts k0 to k7 and the gates DE, D, SI, SE, seb, deb and Q of the AOI222.
# The inverters sit on the DE and SE columns in the N2 and P2 tiers, so D, SI and seb keep
# clear of their diffusion and of the poly contacts beside it.
set k0 0.26; set gde 0.475; set k1 0.69; set gd 1.00; set k2 1.25; set gsi 1.53
set k3 1.93; set gse 2.145; set k4 2.36; set gseb 2.805; set k5 3.02; set gdeb 3.235
set k6 3.45; set gq 3.665; set k7 3.88
set e 0.125
set yn1 [dict get $FC_Y n1]
set yn2 [dict get $FC_Y n2]
set ninv {1.18 1.60}
set yni 1.39
set pr {2.20 2.84}
set yp1 2.60
set ypi 3.585
set yl1 0.84
set ydeb 0.955
set yvg 1.18
set ypl 2.26
set yu 3.02
set ymid 1.88
set ysi 3.19
set xdeb 3.45

# ---- Mux diffusion ----
# AOI nfets in N1 and pfets in P1, the inverters in N2 and P2
grims_rect ndiff [expr {$k0 - $e}] [lindex $FC_N1 0] [expr {$k7 + $e}] [lindex $FC_N1 1]
grims_rect pdiff [expr {$k0 - $e}] [lindex $pr 0] [expr {$k7 + $e}] [lindex $pr 1]
foreach {a b} [list $k0 $k1 $k3 $k4] {
    grims_rect ndiff [expr {$a - $e}] [lindex $ninv 0] [expr {$b + $e}] [lindex $ninv 1]
    grims_rect pdiff [expr {$a - $e}] [lindex $FC_P2 0] [expr {$b + $e}] [lindex $FC_P2 1]
}

# ---- Mux gates ----
foreach x [list $gde $gse] { fc_gate $x 0.16 3.97 scnfet $FC_N1 scnfet $ninv scpfethvt $pr scpfethvt $FC_P2 }
foreach x [list $gd $gdeb] { fc_gate $x 0.16 2.97 scnfet $FC_N1 scpfethvt $pr }
fc_gate $gsi 0.16 [expr {$ysi + 0.165}] scnfet $FC_N1 scpfethvt $pr
foreach x [list $gseb $gq] { fc_gate $x 0.16 [expr {$ypi + 0.165}] scnfet $FC_N1 scpfethvt $pr }

# Poly contacts: DE, D, SE and deb between N2 and P1 (D's beside its gate), SI over P1, seb
# beside its inverter on both sides, Q in the P2 row
fc_pc [expr {$gde - 0.015}] $ymid x
fc_pc [expr {$gd + 0.11}] $ymid x
fc_pc $gse $ymid x
fc_pc $gdeb $ymid x
fc_pc $gsi $ysi
fc_pc $gseb $yni
fc_pc $gseb $ypi x
fc_pc $gq $ypi x

# ---- Mux diffusion contacts ----
foreach x [list $k0 $k2 $k4 $k5 $k7] { fc_dc ndc $x $yn1 x }
foreach x [list $k0 $k1 $k3 $k4] { fc_dc ndc $x $yni }
# P1: e across, f, xb and VPWR along their li1
foreach x [list $k0 $k2 $k4 $k5] { fc_dc pdc $x $yp1 x }
foreach x [list $k1 $k6 $k7] { fc_dc pdc $x $yp1 }
fc_cut pdc $k3 2.68
# P2: the drains across, the supply contacts inside their li1 to the rail
foreach x [list $k0 $k4] { fc_dc pdc $x $ypi x }
fc_cut pdc $k3 $ypi
fc_dc pdc $k1 3.67

# ---- Mux li1 ----
# Ground and supply: the inverters' ground joined under D and SI
fc_li $k4 0 $k4 $yn1
fc_li $k1 0 $k1 $yni
fc_li $k1 $yvg $k3 $yvg
fc_li $k3 $yvg $k3 $yni
fc_li $k1 3.67 $k1 $GRIMS_CELL_H
fc_li $k3 $yp1 $k3 $GRIMS_CELL_H
# xb: N1 contacts joined under the N2 tier, up to P1 at k7; k5 and k7 of P1 joined over it
fc_li $k2 $yn1 $k2 $yl1
fc_li $k2 $yl1 $k7 $yl1
fc_li $k7 $yn1 $k7 $yu
fc_li $k5 $yp1 $k5 $yu
fc_li $k5 $yu $k7 $yu
# f along the lower edge of P1
foreach x [list $k1 $k6] { fc_li $x $ypl $x $yp1 }
fc_li $k1 $ypl $k6 $ypl
# seb: inverter drains to the seb gate's two contacts
fc_li $k4 $yni $gseb $yni
fc_li $k4 $ypi $gseb $ypi
# deb: N2 drain down to its met1
fc_li $k0 $ydeb $k0 $yni
# Q: from the output strap over the master, under the supply strap of IMP and FMP1
set xq 5.30
fc_li $gq 3.45 $xq 3.45
# deb gate contact out to the deb column of met1
fc_li $gdeb $ymid $xdeb $ymid

# ---- Mux met1 ----
# c: the AOI's two c contacts
foreach x [list $k0 $k5] { fc_mcon $x $yn1 x }
fc_m1 $k0 0.465 $k5 0.465
# e: the AOI's three e contacts over P1
foreach x [list $k0 $k2 $k4] { fc_mcon $x $yp1 x }
fc_m1 $k0 $yp1 $k4 $yp1
# deb: both inverter drains to the deb gate, under N2 and over P2
fc_mcon $k0 $ydeb x
fc_mcon $k0 $ypi x
fc_m1 $k0 $ydeb $xdeb $ydeb
fc_m1 $k0 $ypi $xdeb $ypi
fc_m1 $xdeb $ydeb $xdeb $ypi
fc_mcon $xdeb $ymid
# xb into the core
fc_mcon $k7 $yn2
# Q
set c8 [expr {$xs + 3.01}]
fc_mcon $xq 3.45
fc_m1 $xq 3.45 $c8 3.45
fc_mcon $c8 3.45

# ---- Core ----
set core [grims_flop_core $xs $k7 $w]

# ---- Implants and HVTP ----
set hvtp [concat [list 0 $GRIMS_IMPLANT_Y [lindex $core 0] $GRIMS_CELL_H] [lindex $core 1]]
set grims_hints [concat [grims_implant_bands $w] [list HVTP $hvtp]]

# ---- Pins (li1), access points on the track grid ----
grims_pin CLK locali [expr {$xs - 0.085}] 0.765 [expr {$xs + 0.085}] 2.295 [expr {[lsearch $ports CLK] + 1}] input clock
grims_rect locali 0.145 1.785 0.775 1.955
grims_pin DE locali 0.145 1.785 0.775 1.955 [expr {[lsearch $ports DE] + 1}] input signal
grims_rect locali 0.945 1.785 1.695 1.955
grims_pin D locali 0.945 1.785 1.695 1.955 [expr {[lsearch $ports D] + 1}] input signal
grims_rect locali 0.605 3.145 [expr {$gsi + 0.085}] 3.315
grims_pin SI locali 0.605 3.145 1.235 3.315 [expr {[lsearch $ports SI] + 1}] input signal
grims_rect locali 1.985 1.785 2.615 1.955
grims_pin SE locali 1.985 1.785 2.615 1.955 [expr {[lsearch $ports SE] + 1}] input signal
# Q reaches the x track right of its strap
grims_rect locali [expr {$c8 + 0.115}] 1.10 [expr {$c8 + 0.295}] 2.65
grims_pin Q locali [expr {$c8 - 0.085}] 0.435 [expr {$c8 + 0.115}] 3.585 [expr {[lsearch $ports Q] + 1}] output signal
grims_supply_pins $w $ports
grims_save [grims_mag_path grims12t_sedff_1] $w
