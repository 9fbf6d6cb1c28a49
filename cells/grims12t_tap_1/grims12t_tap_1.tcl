# grims12t_tap_1: ties the nwell to VPWR and the substrate to VGND. One site.
# Run from the project root through tech/batch.tcl (make mag).
# Writes cells/grims12t_tap_1/grims12t_tap_1.mag, or $GRIMS_MAG_DIR/grims12t_tap_1.mag.

source tech/draw.tcl
tech unlock *
set ports {VGND VPWR}
set w [grims_begin grims12t_tap_1 1 cells/grims12t_tap_1/grims12t_tap_1.tcl "CORE WELLTAP"]
# The ntap is 0.135 um from each side; the nwell reaches 0.18 um past it (nwell
# enclosure of n+ tap, diff/tap.10), so 0.045 um beyond each side, where every
# neighbour has the same band.
set over 0.045
grims_well_bands $w -$over [expr {$w + $over}]
grims_rails $w

# p+ tap under VGND, n+ tap under VPWR, each 0.135 um from the cell edges so that
# taps in abutted and mirrored cells keep 0.27 um apart (difftap.3);
# tap enclosure of licon 0.01 um across, 0.12 um along (licon.7).
set tx1 0.135
set tx2 0.325
grims_rect psd $tx1 0.135 $tx2 0.545
grims_rect psc 0.145 0.255 0.315 0.425
grims_rect locali 0.145 0 0.315 0.505
grims_rect nsd $tx1 3.535 $tx2 3.945
grims_rect nsc 0.145 3.655 0.315 3.825
grims_rect locali 0.145 3.575 0.315 4.08

# Implants cover each tap by 0.125 um and stop at the cell's edges.
set grims_hints [list PSDM [list 0 0 $w 0.67] NSDM [list 0 3.41 $w $GRIMS_CELL_H]]

grims_pin VGND metal1 0 -0.24 $w 0.24 1 inout ground
grims_pin VPWR metal1 0 [expr {$GRIMS_CELL_H - 0.24}] $w [expr {$GRIMS_CELL_H + 0.24}] 2 inout power
grims_save [grims_mag_path grims12t_tap_1] $w
