# Lab extraction procedure

# Extract the top cell to OUT/NAME.spice
proc grims_lab_extract {out name} {
    select top cell
    extract path $out
    extract all
    # Keep every capacitance, as the lab's ext2spice -c0
    ext2spice cthresh 0
    ext2spice format ngspice
    ext2spice subcircuit top on
    set spice [file join $out $name.spice]
    ext2spice -p $out -o $spice
    if {![file exists $spice]} { error "ext2spice wrote no $spice" }
}
