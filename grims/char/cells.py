"""The cells to characterise, as data: pins, arcs, leakage states and table indices per cell.

Each cell keeps its own index, so that bigger drives get bigger loads. The indices of
grims12t_inv_1 are the kit's sky130_fd_sc_hd__inv_1 ones. A cell with "flop" is a positive-edge
flip-flop, characterised by grims.char.flop; the others by grims.char.deck.

A cell may name its own "netlist" (relative to the project root) and, with it, the "subckt" in
that file (tests, and candidates before `signoff extract` can make the cell).
"""

import itertools
import subprocess
import tomllib

from ..netlist import subckt_ports
from . import ROOT

POWER = ("VPWR", "VPB")  # tied to the copy's own supply source
GROUND = ("VGND", "VNB")  # tied to ground, shared

INV_1_SLEWS_NS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)  # 20-80 %
INV_1_LOADS_PF = (0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284)

SIGNOFF_CONFIG = ROOT / "signoff" / "grims12t.toml"
# The kit's sky130_fd_sc_hd__sdfxtp_1 constraint index (vio_3_3_1, constraint_3_0_1): clock and data slews.
CONSTRAINT_SLEWS_NS = (0.01, 0.5, 1.5)


def flop_leakage(clock, inputs, output):
    """(when, levels) of every state of a flop: each level of the clock and the other inputs, and the
    stored output: 2^(inputs + 2) states, in the kit's order of pins (clock, inputs, output)."""
    pins = [clock, *inputs, output]
    states = []
    for levels in itertools.product((0, 1), repeat=len(pins)):
        state = dict(zip(pins, levels))
        states.append(("&".join(pin if level else f"!{pin}" for pin, level in state.items()), state))
    return states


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
    "grims12t_sdff_1": {
        "pins": {"CLK": {"direction": "input"}, "D": {"direction": "input"}, "SE": {"direction": "input"},
                 "SI": {"direction": "input"}, "Q": {"direction": "output", "function": "IQ"}},
        # Q <= SE ? SI : D on the rising edge of CLK; IQ is the stored state (Liberty's ff group).
        "flop": {"clocked_on": "CLK", "next_state": "(D&!SE) | (SI&SE)", "output": "Q",
                 "data": "D", "scan_in": "SI", "scan_enable": "SE"},
        # when: CLK, D, SE, SI and the stored Q; levels of the inputs and of Q.
        "leakage": flop_leakage("CLK", ("D", "SE", "SI"), "Q"),
        "arcs": [],
        # CLK -> Q: the clock's slew and Q's load, a x1 output as grims12t_inv_1.
        "index_slew_ns": INV_1_SLEWS_NS,
        "index_load_pf": INV_1_LOADS_PF,
        # Setup, hold and pulse width: clock slew (related pin) x data slew (constrained pin).
        "constraint_slew_ns": CONSTRAINT_SLEWS_NS,
        # Settling rule, as for grims12t_inv_1 (Q's stage is inv_1's), and an upper bound of the time from
        # the clock's 50 % crossing to the start of Q's swing at the slowest corner and the slowest clock.
        "drive_ohms": 20e3,
        "own_load_pf": 0.005,
        # Sized for candidate C (clocked feedback, the schematic drawn): 0.47 ns at most, ss, 1.5 ns clock,
        # crossing to crossing. The keeper candidate would need 4 ns at tt (3.85 ns) and fails at ss.
        "clock_to_q_ns": 1.5,
        # Setup and hold are searched in [-window, window], pulse widths in [0, 2 window]: 4 ns in 12 steps,
        # 1 ps. Candidate C's constraints lie within 0.97 ns of 0 at tt and ss.
        "constraint_window_ns": 2.0,
        "capacitance_point": (2, 2),
    },
}


def library_cells(path=SIGNOFF_CONFIG):
    """The cells of the library, as the sign-off configuration lists them ([library] cells): the ones
    characterised by default."""
    with open(path, "rb") as file:
        return list(tomllib.load(file)["library"]["cells"])


def subckt(cell):
    """The name of the cell's .subckt in its netlist."""
    return cell.get("subckt", cell["name"])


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
    if name.lower() != subckt(cell).lower():
        raise ValueError(f"the netlist's .subckt is {name}, not {subckt(cell)}")
    strangers = [port for port in found if port not in cell["pins"] and port not in POWER + GROUND]
    if strangers or not set(cell["pins"]) <= set(found):
        raise ValueError(f"{cell['name']}: ports {found} do not match pins {list(cell['pins'])} and supplies")
    return found


for _name, _cell in CELLS.items():
    _cell["name"] = _name
