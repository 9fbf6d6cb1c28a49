# Lab extraction of one cell

source tech/extract.tcl

# Read cell and folder from the environment
set cell $::env(GRIMS_CELL)
set out $::env(GRIMS_OUT)
file mkdir $out
addpath [file join cells $cell]
load $cell
grims_lab_extract $out $cell
