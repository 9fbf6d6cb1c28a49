# grims12t_tap_1 layout

source tech/draw.tcl
tech unlock *
set ports {VGND VPWR}
set w [grims_begin grims12t_tap_1 1 cells/grims12t_tap_1/grims12t_tap_1.tcl "CORE WELLTAP"]

# Extend the nwell 0.045 past each side, so that it encloses the n+ tap by 0.18 (diff/tap.10)
set over 0.045
grims_well_bands $w -$over [expr {$w + $over}]
grims_rails $w

# Draw the taps 0.135 from the side edges (difftap.3), and 0.325 from the rails, inside the
# bands of the logic cells' implant that the tap carries across each rail
set tx1 0.135
set tx2 0.325
grims_rect psd $tx1 0.325 $tx2 0.735
grims_rect psc 0.145 0.445 0.315 0.615
grims_rect locali 0.145 0 0.315 0.695
grims_rect nsd $tx1 3.345 $tx2 3.755
grims_rect nsc 0.145 3.465 0.315 3.635
grims_rect locali 0.145 3.385 0.315 4.08

# Hint implants: the logic cells' nsdm across VGND and psdm across VPWR, 0.19 each side of the
# rail, so that a diagonal neighbour in the mirrored row never meets the tap's own implants
# corner to corner; p+ and n+ over the taps between them, and hvtp over the n-well as in logic cells
set r $GRIMS_IMPLANT_OVER
set grims_hints [list NSDM [list 0 -$r $w $r 0 3.22 $w [expr {$GRIMS_CELL_H - $r}]] \
    PSDM [list 0 $r $w 0.86 0 [expr {$GRIMS_CELL_H - $r}] $w [expr {$GRIMS_CELL_H + $r}]] \
    HVTP [list 0 $GRIMS_IMPLANT_Y $w $GRIMS_CELL_H]]

# Label pins and save
grims_pin VGND metal1 0 -0.24 $w 0.24 1 inout ground
grims_pin VPWR metal1 0 [expr {$GRIMS_CELL_H - 0.24}] $w [expr {$GRIMS_CELL_H + 0.24}] 2 inout power
grims_save [grims_mag_path grims12t_tap_1] $w
