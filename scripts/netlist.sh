#!/usr/bin/env bash
# LVS netlist of one schematic
set -euo pipefail

if [[ $# -ne 2 ]]; then
    echo "usage: $0 CELL OUTDIR" >&2
    exit 2
fi
root=$(cd "$(dirname "$0")/.." && pwd)

# Take a cell name or a .sch path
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

# Give xschem a writable HOME, which it needs for .xschem
if [[ -z ${HOME:-} ]]; then
    HOME=$(mktemp -d)
    export HOME
fi
mkdir -p "$HOME/.xschem"
mkdir -p "$outdir"
out=$outdir/$cell.spice
rm -f "$out"

# Netlist in LVS mode. xschem exits 10 on netlist errors, such as pins that differ from the symbol.
if ! xschem -n -s -q -x --rcfile "$rcfile" \
        --tcl 'set lvs_netlist 1; set undo_type memory' \
        -o "$outdir" -N "$cell.spice" "$sch"; then
    echo "netlist.sh: xschem failed on $sch" >&2
    exit 1
fi
[[ -f $out ]] || { echo "netlist.sh: xschem wrote no $out" >&2; exit 1; }

# Require .subckt CELL first
first=$(awk '!/^[[:space:]]*(\*|$)/ { print; exit }' "$out")
read -r -a words <<< "$first"
if [[ ${words[0]:-} != .subckt || ${words[1]:-} != "$cell" ]]; then
    echo "netlist.sh: $out does not open with .subckt $cell (first line: '$first')" >&2
    exit 1
fi
