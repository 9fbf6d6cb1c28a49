# grims12t_inv_1 layout

source tech/draw.tcl
tech unlock *
set ports {A VGND VNB VPB VPWR Y}
set w [grims_begin grims12t_inv_1 3 cells/grims12t_inv_1/grims12t_inv_1.tcl]
grims_wells $w
grims_rails $w

# Centre the gate on the middle site
set gx1 0.615
set gx2 0.765

# Draw both diffusions
grims_rect ndiff 0.35 0.45 1.03 1.10
grims_rect pdiff 0.35 2.30 1.03 3.30

# Draw the gate and devices
grims_rect poly $gx1 0.32 $gx2 3.43
grims_rect scnfet $gx1 0.45 $gx2 1.10
grims_rect scpfethvt $gx1 2.30 $gx2 3.30

# Contact sources and drains
foreach {y1} {0.51 0.85} {
    grims_rect ndc 0.39 $y1 0.56 [expr {$y1 + 0.17}]
    grims_rect ndc 0.82 $y1 0.99 [expr {$y1 + 0.17}]
}
foreach {y1} {2.38 2.72 3.06} {
    grims_rect pdc 0.39 $y1 0.56 [expr {$y1 + 0.17}]
    grims_rect pdc 0.82 $y1 0.99 [expr {$y1 + 0.17}]
}

# Tie sources to rails
grims_rect locali 0.39 0 0.56 1.10
grims_rect locali 0.39 2.30 0.56 4.08

# Contact the gate under A
grims_rect poly 0.525 1.57 0.855 1.84
grims_rect pc 0.605 1.62 0.775 1.79
grims_rect locali 0.605 1.54 0.775 1.96
# Reach a second x track for a second access point
grims_rect locali 0.145 1.445 0.775 1.615

# Join drains on li1
grims_rect locali 0.82 0.43 1.235 1.10
grims_rect locali 0.82 2.30 1.235 3.38
grims_rect locali 1.065 0.43 1.235 3.38

# Label pins and save
grims_pin A locali 0.605 1.54 0.775 1.96 [expr {[lsearch $ports A] + 1}] input signal
grims_pin Y locali 1.065 1.10 1.235 2.30 [expr {[lsearch $ports Y] + 1}] output signal
grims_supply_pins $w $ports
grims_save [grims_mag_path grims12t_inv_1] $w
