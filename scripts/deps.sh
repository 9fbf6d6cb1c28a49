#!/bin/bash
# Install missing dependencies
set -euo pipefail
cd "$(dirname "$0")/.."

# Install missing Debian packages
apt_for() {  # command -> Debian package
    case $1 in
        make) echo make ;; git) echo git ;; patch) echo patch ;; tclsh) echo tcl ;; *) echo "$1" ;;
    esac
}
missing=()
for tool in make git patch tclsh; do
    command -v "$tool" >/dev/null || missing+=("$(apt_for "$tool")")
done
if ((${#missing[@]})); then
    echo "deps: installing Debian packages: ${missing[*]}"
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi

# Require the machine's EDA tools
for tool in magic xschem netgen ngspice openroad klayout signoff; do
    command -v "$tool" >/dev/null || { echo "deps: $tool is not on PATH; the machine's EDA tools are required" >&2; exit 1; }
done
[[ -n "${PDK_ROOT:-}" && -d "$PDK_ROOT/sky130A" ]] || { echo "deps: PDK_ROOT does not hold sky130A" >&2; exit 1; }

# Install the Python package with its test extras
PYTHON=${PYTHON:-python3}
if ! "$PYTHON" -c 'import grims, pytest, numpy' 2>/dev/null || [[ "$("$PYTHON" -c 'import grims, os; print(os.path.dirname(grims.__file__))')" != "$PWD/grims" ]]; then
    echo "deps: pip install -e .[test]"
    "$PYTHON" -m pip install -q -e '.[test]'
fi
echo "deps: all present"
