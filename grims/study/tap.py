"""Tap and fill cell bench."""

import os
import re
import subprocess
import sys
from pathlib import Path

from grims.char import spice
from grims.netlist import text_statements

ROOT = Path(__file__).resolve().parents[2]
TAP = "grims12t_tap_1"
ROW = ["grims12t_inv_1", TAP, "grims12t_inv_1"]
# A fill between an inverter and the tap: the tap ties the inverter only through the fill's wells
ROWS = {TAP: ROW, "grims12t_fill_1": ["grims12t_inv_1", "grims12t_fill_1", TAP, "grims12t_inv_1"]}
MOS = re.compile(r"sky130_fd_pr__\w*[np]fet\w*")


def untied_bodies(netlist_text):
    """Transistors (X... d g s b model) whose body net differs from their source net.
    A netlist with no transistor is an error: there is nothing to judge."""
    found, count = 0, 0
    for _, line in text_statements(netlist_text):
        words = line.split()
        if words[0][0] in "Xx" and len(words) >= 6 and MOS.fullmatch(words[5]):
            found += 1
            drain, gate, source, body = words[1:5]
            count += body != source
    if not found:
        raise ValueError("the netlist holds no transistor")
    return count


def extract_row(cells, folder):
    """Magic's flat C-only extraction of CELLS side by side (tech/row.tcl): the netlist text."""
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    env = {**os.environ, "GRIMS_ROW": " ".join(cells), "GRIMS_OUT": str(folder), "GRIMS_SCRIPT": "tech/row.tcl"}
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "tech/batch.tcl"], cwd=ROOT, env=env,
                         stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if run.returncode:
        raise RuntimeError(f"magic failed on the row {' '.join(cells)}: {run.stderr[-500:]}")
    return (Path(folder) / "row.spice").read_text()


def leakage_pa(folder, cell=TAP):
    """Supply current of the cell at vdd, from ngspice's operating point, in pA."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck = Path(folder) / f"{cell}_leakage.sp"
    deck.write_text(f"""* {cell} leakage at vdd
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
Vdd vpwr 0 {vdd}
Rg vgnd 0 0
X1 vgnd vpwr {cell}
.control
op
print -i(Vdd)
quit
.endc
.end
""")
    try:
        log = spice.run(deck, folder)
    except spice.SpiceError as error:
        raise RuntimeError(str(error)) from None
    found = re.findall(r"^-i\(vdd\)\s*=\s*(\S+)\s*$", log, re.M | re.I)
    if len(found) != 1:
        raise RuntimeError(f"ngspice gave no supply current: {log[-500:]}")
    return float(found[0]) * 1e12


def main(argv=None):
    cell = next(iter(sys.argv[1:] if argv is None else argv), TAP)
    if cell not in ROWS:
        print(f"tap bench: {cell} is none of {', '.join(ROWS)}", file=sys.stderr)
        return 1
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        figures = {"leakage_pa": abs(leakage_pa(folder, cell)),
                   "untied_bodies": untied_bodies(extract_row(ROWS[cell], folder / "row"))}
        if cell == TAP:
            figures["untied_bodies_without_tap"] = untied_bodies(
                extract_row([c for c in ROW if c != TAP], folder / "row_without_tap"))
    except (RuntimeError, ValueError, OSError, KeyError) as error:
        print(f"tap bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
