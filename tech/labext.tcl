# The lab's extraction (CPSC 465 Lab 3, "Tools introduction", steps 1 and 2):
# Magic extract, then ext2spice with every capacitance above zero (the lab's
# ext2spice -c0). Writes $GRIMS_OUT/CELL.spice from the committed .mag.
# Environment: GRIMS_CELL (cell name), GRIMS_OUT (output folder).
set cell $::env(GRIMS_CELL)
set out $::env(GRIMS_OUT)
file mkdir $out
addpath [file join cells $cell]
load $cell
select top cell
extract path $out
extract all
ext2spice cthresh 0
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice -p $out -o [file join $out $cell.spice]
if {![file exists [file join $out $cell.spice]]} { error "ext2spice wrote no $out/$cell.spice" }
