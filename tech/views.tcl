# GDS and LEF of one cell

# Read cell and outputs from the environment
set cell $::env(GRIMS_CELL)
addpath [file join cells $cell]
load $cell
select top cell

# Write GDS and LEF
gds write $::env(GRIMS_GDS)
lef write $::env(GRIMS_LEF)
foreach out [list $::env(GRIMS_GDS) $::env(GRIMS_LEF)] {
    if {![file exists $out]} { error "Magic wrote no $out" }
}

# Name the generator on the LEF's first line
set lef [open $::env(GRIMS_LEF)]
set text [read $lef]
close $lef
set lef [open $::env(GRIMS_LEF) w]
puts -nonewline $lef "# $cell: written by Magic lef write from cells/$cell/$cell.mag (tech/views.tcl); refresh with make views-update, do not edit\n$text"
close $lef
