# A row for the tap-spacing test: grims12t_tap_1 at site 0 and at site
# $GRIMS_TAP_SITES, grims12t_inv_1 side by side between them from site 1, and
# the nwell band painted over any gap, as fill cells would. Flattens the row,
# runs Magic's full DRC and prints one line per rule: "DRC <count> <rule>".
# Run from the project root through tech/batch.tcl.
source tech/grims12t.tcl
set sites $::env(GRIMS_TAP_SITES)
set w $GRIMS_SITE_W
addpath cells/grims12t_tap_1
addpath cells/grims12t_inv_1
cellname rename (UNNAMED) tap_row
proc place {cell x} {
    box ${x}um 0um ${x}um 0um
    getcell $cell
}
place grims12t_tap_1 0
place grims12t_tap_1 [expr {$sites * $w}]
set x $w
while {$x + 3 * $w <= $sites * $w + 1e-9} {
    place grims12t_inv_1 $x
    set x [expr {$x + 3 * $w}]
}
box 0um ${GRIMS_NWELL_Y}um [expr {($sites + 1) * $w}]um [expr {$GRIMS_CELL_H + $GRIMS_NWELL_OVER}]um
paint nwell
flatten tap_row_flat
load tap_row_flat
select top cell
drc style drc(full)
drc check
drc catchup
foreach {why boxes} [drc listall why] {
    puts "DRC [llength $boxes] $why"
}
puts "DRC done"
