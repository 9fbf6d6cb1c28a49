# Runs the Magic Tcl script named by $GRIMS_SCRIPT and exits: 0 when it ran
# through, 1 on any Tcl error. The Makefile calls every Magic step this way:
#   GRIMS_SCRIPT=FILE magic -dnull -noconsole -rcfile <sky130A.magicrc> tech/batch.tcl
if {[catch {source $::env(GRIMS_SCRIPT)} err]} {
    puts stderr "error in $::env(GRIMS_SCRIPT): $err"
    exit 1
}
quit -noprompt
