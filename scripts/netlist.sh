#!/usr/bin/env bash
# Write the LVS netlist of one xschem schematic: OUTDIR/CELL.spice.
# Usage: scripts/netlist.sh CELL OUTDIR
#   CELL: a cell name (reads cells/CELL/CELL.sch) or a path to a .sch file.
# Needs xschem 3.4.x on PATH and $PDK_ROOT (kit xschemrc).
# Fails (non-zero) when xschem fails or when the first non-comment line of the
# netlist is not ".subckt CELL".
set -euo pipefail

if [[ $# -ne 2 ]]; then
    echo "usage: $0 CELL OUTDIR" >&2
    exit 2
fi
root=$(cd "$(dirname "$0")/.." && pwd)
if [[ $1 == *.sch ]]; then
    sch=$1
else
    sch=$root/cells/$1/$1.sch
fi
cell=$(basename "$sch" .sch)
outdir=$2
rcfile=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/xschem/xschemrc

[[ -f $sch ]] || { echo "netlist.sh: no schematic $sch" >&2; exit 1; }
[[ -f $rcfile ]] || { echo "netlist.sh: no xschemrc $rcfile" >&2; exit 1; }

# xschem needs a writable $HOME/.xschem; an empty HOME gets a fresh folder.
if [[ -z ${HOME:-} ]]; then
    HOME=$(mktemp -d)
    export HOME
fi
mkdir -p "$HOME/.xschem"
mkdir -p "$outdir"
out=$outdir/$cell.spice
rm -f "$out"

# xschem exits 10 on netlist errors (e.g. symbol and schematic pins differ).
if ! xschem -n -s -q -x --rcfile "$rcfile" \
        --tcl 'set lvs_netlist 1; set undo_type memory' \
        -o "$outdir" -N "$cell.spice" "$sch"; then
    echo "netlist.sh: xschem failed on $sch" >&2
    exit 1
fi
[[ -f $out ]] || { echo "netlist.sh: xschem wrote no $out" >&2; exit 1; }

# First statement (not blank, not a '*' comment) must be ".subckt CELL".
first=$(awk '!/^[[:space:]]*(\*|$)/ { print; exit }' "$out")
read -r -a words <<< "$first"
if [[ ${words[0]:-} != .subckt || ${words[1]:-} != "$cell" ]]; then
    echo "netlist.sh: $out does not open with .subckt $cell (first line: '$first')" >&2
    exit 1
fi
