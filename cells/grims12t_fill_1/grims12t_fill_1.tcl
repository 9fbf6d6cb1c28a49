# grims12t_fill_1 layout

source tech/draw.tcl
tech unlock *
set ports {VGND VPWR}
set w [grims_begin grims12t_fill_1 1 cells/grims12t_fill_1/grims12t_fill_1.tcl "CORE SPACER"]
grims_well_bands $w
grims_rails $w

# Carry the logic cells' implant bands, so that rows meet band to band
set grims_hints [concat [grims_implant_bands $w] [list HVTP [list 0 $GRIMS_IMPLANT_Y $w $GRIMS_CELL_H]]]

# Label pins and save
grims_pin VGND metal1 0 -0.24 $w 0.24 1 inout ground
grims_pin VPWR metal1 0 [expr {$GRIMS_CELL_H - 0.24}] $w [expr {$GRIMS_CELL_H + 0.24}] 2 inout power
grims_save [grims_mag_path grims12t_fill_1] $w
