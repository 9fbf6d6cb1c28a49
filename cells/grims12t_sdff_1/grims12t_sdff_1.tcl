# grims12t_sdff_1: scan flop, Q <= SE ? SI : D on CLK rise

source tech/draw.tcl
source tech/flopcore.tcl
tech unlock *
set ports {CLK D SE SI VGND VNB VPB VPWR Q}
set w [grims_begin grims12t_sdff_1 19 cells/grims12t_sdff_1/grims12t_sdff_1.tcl]
grims_well_bands $w
grims_rails $w

# CLK strap on track 11
set xs 5.29

# Mux columns: seb, D, SI and SE gates of the AOI22, then the SE inverter
set k0 0.26; set s1 0.475; set k1 0.69; set s2 0.905; set k2 1.12; set s3 1.335
set k3 1.55; set s4 1.765; set k4 1.98; set s5 2.255; set k5 2.48
set pr {2.20 2.84}
set pry 2.52
set gy 1.88
set piny 1.19

# ---- Mux diffusion ----
grims_rect ndiff 0.135 0.29 [expr {$k5 + 0.125}] 0.71
grims_rect pdiff 0.135 [lindex $pr 0] [expr {$k4 + 0.125}] [lindex $pr 1]
grims_rect pdiff [expr {$k4 - 0.125}] [lindex $FC_P2 0] [expr {$k5 + 0.125}] [lindex $FC_P2 1]

# ---- Mux gates ----
foreach x [list $s1 $s2 $s3 $s4] { fc_gate $x 0.16 2.97 scnfet $FC_N1 scpfethvt $pr }
fc_gate $s5 0.16 3.97 scnfet $FC_N1 scpfethvt $FC_P2
# SE bar joining the AOI's SE gate and the inverter
grims_rect poly [expr {$s4 - 0.075}] [expr {$piny - 0.165}] [expr {$s5 + 0.075}] [expr {$piny + 0.165}]
# seb on the seb gate, D and SI on theirs, SE on the bar
set sebx [expr {$s1 - 0.05}]
fc_cut pc $sebx $gy
grims_rect poly [expr {$sebx - 0.135}] [expr {$gy - 0.165}] [expr {$sebx + 0.135}] [expr {$gy + 0.165}]
fc_pc $s2 1.53 x
fc_pc $s3 0.99 x
fc_pc 2.07 $piny

# ---- Mux diffusion contacts ----
foreach x [list $k0 $k2 $k4 $k5] { fc_dc ndc $x [dict get $FC_Y n1] x }
foreach x [list $k0 $k1 $k2 $k3 $k4] { fc_dc pdc $x $pry }
fc_dc pdc $k4 [dict get $FC_Y p2]
fc_dc pdc $k5 [dict get $FC_Y p2] x

# ---- Mux li1 ----
# Ground and supply
foreach x [list $k0 $k4] { fc_li $x 0 $x [dict get $FC_Y n1] }
fc_li $k4 [dict get $FC_Y p2] $k4 $GRIMS_CELL_H
# pa: the AOI's pull-up midpoint, joined above the pfets
foreach x [list $k0 $k2 $k4] { fc_li $x $pry $x 2.94 }
fc_li $k0 2.94 $k4 2.94
# seb: inverter drains to the seb gate, on a lane under the pfets
fc_li $k5 [dict get $FC_Y n1] $k5 [dict get $FC_Y p2]
grims_rect locali [expr {$sebx - 0.165}] [expr {$gy - 0.085}] [expr {$k5 + 0.085}] [expr {$gy + 0.085}]
# Pin straps: points on tracks j2 and j4
foreach x {0.69 1.61 2.07} {
    grims_rect locali [expr {$x - 0.085}] 0.765 [expr {$x + 0.085}] 1.615
}
grims_rect locali 0.605 1.445 $s2 1.615
grims_rect locali $s3 0.905 1.695 1.075

# ---- Mux met1 ----
# Supply of the AOI's pull-up
fc_mcon $k3 $pry
fc_m1 $k3 $pry $k3 $GRIMS_CELL_H
# xb: AOI output from its nfets and pfets to the core
set xbx 2.55
fc_mcon $k2 [dict get $FC_Y n1] x
fc_m1 $k2 0.465 $xbx 0.465
fc_mcon $k1 $pry
fc_m1 $k1 $pry $k1 2.10
fc_m1 $k1 2.10 $xbx 2.10
fc_m1 $xbx 0.465 $xbx 2.10

# ---- Core ----
set core [grims_flop_core $xs $xbx $w]

# ---- Implants and HVTP ----
set grims_hints [concat [grims_implant_bands $w] \
    [list HVTP [concat [list 0 $GRIMS_IMPLANT_Y [lindex $core 0] $GRIMS_CELL_H] [lindex $core 1]]]]

# ---- Pins (li1), access points on the track grid ----
grims_pin CLK locali [expr {$xs - 0.085}] 0.765 [expr {$xs + 0.085}] 2.295 [expr {[lsearch $ports CLK] + 1}] input clock
grims_pin D locali 0.605 0.765 0.775 1.615 [expr {[lsearch $ports D] + 1}] input signal
grims_pin SI locali 1.525 0.765 1.695 1.615 [expr {[lsearch $ports SI] + 1}] input signal
grims_pin SE locali 1.985 0.765 2.155 1.615 [expr {[lsearch $ports SE] + 1}] input signal
set c8 [expr {$xs + 3.01}]
# Q reaches the x track right of its strap
grims_rect locali [expr {$c8 + 0.115}] 1.10 [expr {$c8 + 0.295}] 2.65
grims_pin Q locali [expr {$c8 - 0.085}] 0.435 [expr {$c8 + 0.115}] 3.585 [expr {[lsearch $ports Q] + 1}] output signal
grims_supply_pins $w $ports
grims_save [grims_mag_path grims12t_sdff_1] $w
