# Cell drawing procedures

source [file join [file dirname [info script]] grims12t.tcl]

# Stamp every .mag with a fixed time
set GRIMS_MAG_TIMESTAMP 1

# Paint a box, lengths in um
proc grims_rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Start a cell of SITES sites
proc grims_begin {name sites generator {class CORE}} {
    global GRIMS_SITE_W GRIMS_CELL_H GRIMS_SITE
    cellname rename (UNNAMED) $name
    set w [expr {$sites * $GRIMS_SITE_W}]
    property LEFclass $class
    property LEFsite $GRIMS_SITE
    property LEFsymmetry "X Y"
    property GENERATED_BY "$generator, Magic Tcl; generated file, edit the script"
    return $w
}

# Draw the power rails
proc grims_rails {w} {
    global GRIMS_RAIL_W GRIMS_CELL_H GRIMS_SITE_W GRIMS_TRACK_X0
    set h [expr {$GRIMS_RAIL_W / 2.0}]
    foreach y [list 0 $GRIMS_CELL_H] {
        grims_rect metal1 0 [expr {$y - $h}] $w [expr {$y + $h}]
        grims_rect locali 0 [expr {$y - $h}] $w [expr {$y + $h}]
        for {set x $GRIMS_TRACK_X0} {$x < $w} {set x [expr {$x + $GRIMS_SITE_W}]} {
            grims_rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
    }
}

# Draw a logic cell's wells and implants
proc grims_wells {w {hvtp 1}} {
    global GRIMS_IMPLANT_Y GRIMS_CELL_H grims_hints
    grims_well_bands $w
    set grims_hints [grims_implant_bands $w]
    if {$hvtp} { lappend grims_hints HVTP [list 0 $GRIMS_IMPLANT_Y $w $GRIMS_CELL_H] }
}

# List the nsdm and psdm bands of a logic cell, as mask hints
proc grims_implant_bands {w} {
    global GRIMS_IMPLANT_Y GRIMS_IMPLANT_OVER GRIMS_CELL_H
    return [list NSDM [list 0 -$GRIMS_IMPLANT_OVER $w $GRIMS_IMPLANT_Y] \
        PSDM [list 0 $GRIMS_IMPLANT_Y $w [expr {$GRIMS_CELL_H + $GRIMS_IMPLANT_OVER}]]]
}

# Draw the well bands
proc grims_well_bands {w {x1 0} {x2 {}}} {
    global GRIMS_NWELL_Y GRIMS_NWELL_OVER GRIMS_CELL_H
    if {$x2 eq {}} { set x2 $w }
    grims_rect nwell $x1 $GRIMS_NWELL_Y $x2 [expr {$GRIMS_CELL_H + $GRIMS_NWELL_OVER}]
    grims_rect pwell 0 0 $w $GRIMS_NWELL_Y
}

# Make a labelled port
proc grims_pin {name layer x1 y1 x2 y2 index class use} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
    port class $class
    port use $use
}

# Make the supply ports
proc grims_supply_pins {w order} {
    global GRIMS_RAIL_W GRIMS_CELL_H GRIMS_NWELL_Y
    set h [expr {$GRIMS_RAIL_W / 2.0}]
    grims_pin VGND metal1 0 [expr {-$h}] $w $h [expr {[lsearch $order VGND] + 1}] inout ground
    grims_pin VPWR metal1 0 [expr {$GRIMS_CELL_H - $h}] $w [expr {$GRIMS_CELL_H + $h}] [expr {[lsearch $order VPWR] + 1}] inout power
    grims_pin VNB pwell 0 0 $w 0.1 [expr {[lsearch $order VNB] + 1}] inout ground
    grims_pin VPB nwell 0 [expr {$GRIMS_CELL_H - 0.1}] $w $GRIMS_CELL_H [expr {[lsearch $order VPB] + 1}] inout power
}

# Choose the .mag path
proc grims_mag_path {name} {
    if {[info exists ::env(GRIMS_MAG_DIR)]} { return [file join $::env(GRIMS_MAG_DIR) $name] }
    return [file join cells $name $name]
}

# Save with abutment box and implant hints. Magic 8.3.629 writes MASKHINTS_* properties without
# their values, so the values are written into the saved file here, in its own units (magscale).
proc grims_save {path w} {
    global GRIMS_CELL_H grims_hints
    property FIXED_BBOX "0um 0um ${w}um ${GRIMS_CELL_H}um"
    foreach {layer area} $grims_hints { property MASKHINTS_$layer "0 0 1 1" }
    select top cell
    # Fix the timestamp, so that the file depends on the script alone
    cellname timestamp [cellname list self] $::GRIMS_MAG_TIMESTAMP
    save $path
    set f [open $path.mag r]
    set text [read $f]
    close $f
    set unit 0.01
    if {[regexp {\nmagscale 1 2\n} $text]} { set unit 0.005 }
    foreach {layer area} $grims_hints {
        set values {}
        foreach v $area { lappend values [expr {round($v / $unit)}] }
        set n [regsub "\nstring MASKHINTS_$layer\[^\n\]*\n" $text "\nstring MASKHINTS_$layer [join $values]\n" text]
        if {$n != 1} { error "MASKHINTS_$layer not found in $path.mag" }
    }
    set f [open $path.mag w]
    puts -nonewline $f $text
    close $f
}
