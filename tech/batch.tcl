# Magic batch runner

# Run $GRIMS_SCRIPT, exit 1 on error
if {[catch {source $::env(GRIMS_SCRIPT)} err]} {
    puts stderr "error in $::env(GRIMS_SCRIPT): $err"
    exit 1
}
quit -noprompt
