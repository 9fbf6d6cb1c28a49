"""Cells as the characteriser runs them: supplies, netlists and ports."""

import subprocess

from ..netlist import subckt_ports
from . import ROOT

POWER = ("VPWR", "VPB")  # tied to the copy's own supply source
GROUND = ("VGND", "VNB")  # tied to ground, shared


def subckt(cell):
    """The name of the cell's .subckt in its netlist."""
    return cell.get("subckt", cell["name"])


def netlist(cell, make=True):
    """The cell's "netlist" if given (tests, and candidates before `signoff extract` can make the cell),
    relative to the project root; else build/extracted/CELL.spice, made by `signoff extract` if missing."""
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
