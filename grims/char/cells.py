"""The cells to characterise, as data: pins, arcs, leakage states and table indices per cell.

Each cell keeps its own index, so that bigger drives get bigger loads. The indices of
grims12t_inv_1 are the kit's sky130_fd_sc_hd__inv_1 ones.
"""

import subprocess

from ..netlist import subckt_ports
from . import ROOT

POWER = ("VPWR", "VPB")  # tied to the copy's own supply source
GROUND = ("VGND", "VNB")  # tied to ground, shared

INV_1_SLEWS_NS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)  # 20-80 %
INV_1_LOADS_PF = (0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284)

CELLS = {
    "grims12t_inv_1": {
        "pins": {"A": {"direction": "input"}, "Y": {"direction": "output", "function": "!A"}},
        # (when, input levels): one DC operating point each
        "leakage": [("!A", {"A": 0}), ("A", {"A": 1})],
        # Side inputs hold the levels in "side"; the related pin rises first, then falls.
        "arcs": [{"related_pin": "A", "pin": "Y", "timing_sense": "negative_unate", "timing_type": "combinational",
                  "side": {}}],
        "index_slew_ns": INV_1_SLEWS_NS,
        "index_load_pf": INV_1_LOADS_PF,
        # Settling rule: an upper bound of the output's effective resistance at the slowest corner
        # (ss, 1.6 V, 100 C) and of the output's own capacitance.
        "drive_ohms": 20e3,
        "own_load_pf": 0.005,
        # Input capacitance at this point of the index (3rd slew, 3rd load): the charge the pin draws
        # from the start of its edge to its 50 % crossing, over half the swing. A driver's delay runs
        # to that crossing; the Miller charge that comes after it does not slow the driver's delay.
        "capacitance_point": (2, 2),
    },
    "grims12t_tap_1": {
        "pins": {},
        "leakage": [("", {})],
        "arcs": [],
    },
}


def netlist(cell, make=True):
    """The cell's "netlist" if given (tests), else build/extracted/CELL.spice, made by
    `signoff extract` if it is missing."""
    if cell.get("netlist"):
        return ROOT / cell["netlist"]
    name = cell["name"]
    path = ROOT / "build" / "extracted" / f"{name}.spice"
    if not path.exists() and make:
        subprocess.run(["signoff", "extract", "signoff/grims12t.toml", name], cwd=ROOT, check=True,
                       stdin=subprocess.DEVNULL)
    if not path.exists():
        raise FileNotFoundError(f"build/extracted/{name}.spice is missing, and signoff extract did not make it")
    return path


def ports(cell, path=None):
    """The ports of the cell's .subckt, in its order; every one must be a pin, a supply or a ground."""
    name, found = subckt_ports(path or netlist(cell))
    if name.lower() != cell["name"].lower():
        raise ValueError(f"the netlist's .subckt is {name}, not {cell['name']}")
    strangers = [port for port in found if port not in cell["pins"] and port not in POWER + GROUND]
    if strangers or not set(cell["pins"]) <= set(found):
        raise ValueError(f"{cell['name']}: ports {found} do not match pins {list(cell['pins'])} and supplies")
    return found


for _name, _cell in CELLS.items():
    _cell["name"] = _name
