# The lab's extraction of one cell (tech/extract.tcl), from its committed .mag.
# Writes $GRIMS_OUT/CELL.spice.
# Environment: GRIMS_CELL (cell name), GRIMS_OUT (output folder).
source tech/extract.tcl
set cell $::env(GRIMS_CELL)
set out $::env(GRIMS_OUT)
file mkdir $out
addpath [file join cells $cell]
load $cell
grims_lab_extract $out $cell
