# grims12t_tap_1 layout

source tech/draw.tcl
tech unlock *
set ports {VGND VPWR}
set w [grims_begin grims12t_tap_1 1 cells/grims12t_tap_1/grims12t_tap_1.tcl "CORE WELLTAP"]

# Extend the nwell 0.045 past each side, so that it encloses the n+ tap by 0.18 (diff/tap.10)
set over 0.045
grims_well_bands $w -$over [expr {$w + $over}]
grims_rails $w

# Draw the taps 0.135 from the edges (difftap.3)
set tx1 0.135
set tx2 0.325
grims_rect psd $tx1 0.135 $tx2 0.545
grims_rect psc 0.145 0.255 0.315 0.425
grims_rect locali 0.145 0 0.315 0.505
grims_rect nsd $tx1 3.535 $tx2 3.945
grims_rect nsc 0.145 3.655 0.315 3.825
grims_rect locali 0.145 3.575 0.315 4.08

# Hint implants to the cell edges
set grims_hints [list PSDM [list 0 0 $w 0.67] NSDM [list 0 3.41 $w $GRIMS_CELL_H]]

# Label pins and save
grims_pin VGND metal1 0 -0.24 $w 0.24 1 inout ground
grims_pin VPWR metal1 0 [expr {$GRIMS_CELL_H - 0.24}] $w [expr {$GRIMS_CELL_H + 0.24}] 2 inout power
grims_save [grims_mag_path grims12t_tap_1] $w
