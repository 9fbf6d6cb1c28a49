# Row extraction for benches

# Read a cell's width from its .mag
proc cell_width {cell} {
    set f [open [file join cells $cell $cell.mag]]
    set text [read $f]
    close $f
    set unit 0.01
    if {[regexp {\nmagscale 1 2\n} $text]} { set unit 0.005 }
    if {![regexp {\nstring FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)\n} $text -> x1 y1 x2 y2]} {
        error "$cell.mag has no FIXED_BBOX"
    }
    return [expr {($x2 - $x1) * $unit}]
}

source tech/extract.tcl

# Place GRIMS_ROW left to right
set out $::env(GRIMS_OUT)
file mkdir $out
cellname rename (UNNAMED) row
set x 0.0
foreach cell $::env(GRIMS_ROW) {
    addpath [file join cells $cell]
    box ${x}um 0um ${x}um 0um
    getcell $cell
    set x [expr {$x + [cell_width $cell]}]
}

# Flatten and extract to row.spice
flatten row_flat
load row_flat
grims_lab_extract $out row
