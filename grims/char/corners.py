"""Corners from the sign-off limits."""

import dataclasses
import tomllib

from . import ROOT

LIMITS = ROOT / "signoff" / "grims12t.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")  # sections of sky130.lib.spice


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float  # V
    temp: float  # C

    def as_json(self):
        return dataclasses.asdict(self)


def corners(path=LIMITS):
    """{name: Corner}, in file order. Raises ValueError on a corner it cannot use."""
    with open(path, "rb") as file:
        entries = tomllib.load(file).get("corner", [])
    if not entries:
        raise ValueError(f"{path.name}: no [[corner]]")
    found = {}
    for entry in entries:
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise ValueError(f"{path.name}: a corner lacks {', '.join(missing)}")
        if entry["process"] not in PROCESSES:
            raise ValueError(f"corner {entry['name']}: process {entry['process']!r} is none of {PROCESSES}")
        if entry["name"] in found:
            raise ValueError(f"corner {entry['name']} is given twice")
        found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
    return found


def corner(name, path=LIMITS):
    every = corners(path)
    if name not in every:
        raise ValueError(f"no corner {name!r}; the corners are {', '.join(every)}")
    return every[name]
