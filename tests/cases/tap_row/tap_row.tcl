# Tap-spacing row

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

# Place taps at both ends, inverters between
place grims12t_tap_1 0
place grims12t_tap_1 [expr {$sites * $w}]
set x $w
while {$x + 3 * $w <= $sites * $w + 1e-9} {
    place grims12t_inv_1 $x
    set x [expr {$x + 3 * $w}]
}

# Paint the nwell over gaps, as fill cells would
box 0um ${GRIMS_NWELL_Y}um [expr {($sites + 1) * $w}]um [expr {$GRIMS_CELL_H + $GRIMS_NWELL_OVER}]um
paint nwell

# Print one line per DRC rule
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
