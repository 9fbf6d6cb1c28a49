# The lab's extraction (CPSC 465 Lab 3, "Tools introduction", steps 1 and 2):
# Magic extract, then ext2spice with every capacitance above zero (the lab's
# ext2spice -c0), the top cell written as a .subckt.

# Extract the loaded top cell into folder OUT; writes OUT/NAME.spice.
proc grims_lab_extract {out name} {
    select top cell
    extract path $out
    extract all
    ext2spice cthresh 0
    ext2spice format ngspice
    ext2spice subcircuit top on
    set spice [file join $out $name.spice]
    ext2spice -p $out -o $spice
    if {![file exists $spice]} { error "ext2spice wrote no $spice" }
}
