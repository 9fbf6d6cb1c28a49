"""build/char/CORNER/results.json: what one corner's session measured.

Schema (every number finite; no NaN):

    {"generator": "grims.char",
     "corner": {"name": str, "process": str, "vdd": V, "temp": C},
     "thresholds": {"input_pct": 50, "output_pct": 50, "slew_lower_pct": 20, "slew_upper_pct": 80},
     "waveform": [[t, share], ...],           # the input edge, rising, share 0 to 1 (grims.char.waveform)
     "cells": {
       CELL: {
         "netlist": "build/extracted/CELL.spice",   # relative to the project root
         "pins": {PIN: {"direction": "input", "rise_capacitance_pf": pF, "fall_capacitance_pf": pF,
                        "capacitance_pf": pF}
                  | {"direction": "output", "function": str}},
         "leakage": [{"when": str, "power_nw": nW}, ...],   # one per input state; "" for a cell without inputs
         "arcs": [{"related_pin": str, "pin": str, "timing_sense": str, "timing_type": str,
                   "index_slew_ns": [7 values, increasing],     # Liberty index_1, input_net_transition
                   "index_load_pf": [7 values, increasing],     # Liberty index_2, total_output_net_capacitance
                   "cell_rise": 7x7 ns, "cell_fall": 7x7 ns,    # delay to the output rising / falling
                   "rise_transition": 7x7 ns, "fall_transition": 7x7 ns,
                   "rise_energy_pj": 7x7 pJ, "fall_energy_pj": 7x7 pJ}, ...]}}}

Tables are [slew][load]. Times in ns, capacitances in pF, energies in pJ, leakage in nW.
Input capacitances: rise_ and fall_capacitance_pf are the charge the pin draws from the start of
its edge to its 50 % crossing, over half the swing (the load a driver sees up to its delay
threshold); capacitance_pf is the charge over the whole edge, over the swing, the mean of both
edges (the charge a driver's supply gives per transition: for power).
rise_energy is the supply's energy over the edge less leakage and less the load's C vdd^2;
fall_energy is the supply's energy over the edge less leakage.
"""

import json
import math
from pathlib import Path

from . import waveform as waveforms

THRESHOLDS = {"input_pct": 50, "output_pct": 50, "slew_lower_pct": 20, "slew_upper_pct": 80}
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy_pj", "fall_energy_pj")
SIZE = 7
ARC_KEYS = ("related_pin", "pin", "timing_sense", "timing_type", "index_slew_ns", "index_load_pf") + TABLES


class ResultsError(ValueError):
    """results.json does not keep its schema."""


def build(corner, points, cells):
    return {"generator": "grims.char", "corner": corner.as_json(), "thresholds": dict(THRESHOLDS),
            "waveform": points, "cells": cells}


def write(path, content):
    validate(content, str(path))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    text = json.dumps(content, indent=1, allow_nan=False)
    Path(path).write_text(text + "\n")


def load(path):
    """The content of a results.json, validated; ResultsError on anything out of schema."""
    try:
        content = json.loads(Path(path).read_text(), parse_constant=_refuse)
    except (OSError, json.JSONDecodeError, ResultsError) as error:
        raise ResultsError(f"{Path(path).name}: {error}") from None
    return validate(content, Path(path).name)


def _refuse(word):
    raise ResultsError(f"{word} is no number")


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ResultsError(f"{where}: {value!r} is not a finite number")
    return value


def _keys(entry, keys, where):
    if not isinstance(entry, dict):
        raise ResultsError(f"{where} is not an object")
    if set(entry) != set(keys):
        missing, extra = sorted(set(keys) - set(entry)), sorted(set(entry) - set(keys))
        raise ResultsError(f"{where}: missing {missing}, unknown {extra}")


def _index(values, where):
    if not isinstance(values, list) or len(values) != SIZE:
        raise ResultsError(f"{where} has not {SIZE} values")
    for at, value in enumerate(values):
        _number(value, f"{where}[{at}]")
        if value <= 0 or (at and value <= values[at - 1]):
            raise ResultsError(f"{where} is not positive and strictly increasing at {at}")


def _table(rows, where):
    if not isinstance(rows, list) or len(rows) != SIZE:
        raise ResultsError(f"{where} has not {SIZE} rows")
    for i, row in enumerate(rows):
        if not isinstance(row, list) or len(row) != SIZE:
            raise ResultsError(f"{where}[{i}] has not {SIZE} values")
        for j, value in enumerate(row):
            _number(value, f"{where}[{i}][{j}]")


def validate(content, where="results"):
    _keys(content, ("generator", "corner", "thresholds", "waveform", "cells"), where)
    if content["generator"] != "grims.char":
        raise ResultsError(f"{where}: generator is {content['generator']!r}")
    _keys(content["corner"], ("name", "process", "vdd", "temp"), f"{where}: corner")
    for key in ("vdd", "temp"):
        _number(content["corner"][key], f"{where}: corner.{key}")
    if content["thresholds"] != THRESHOLDS:
        raise ResultsError(f"{where}: thresholds are not {THRESHOLDS}")
    try:
        waveforms.check(content["waveform"])
    except ValueError as error:
        raise ResultsError(f"{where}: waveform: {error}") from None
    if not isinstance(content["cells"], dict) or not content["cells"]:
        raise ResultsError(f"{where}: no cells")
    for name, cell in content["cells"].items():
        here = f"{where}: {name}"
        _keys(cell, ("netlist", "pins", "leakage", "arcs"), here)
        if not isinstance(cell["netlist"], str) or cell["netlist"].startswith("/"):
            raise ResultsError(f"{here}: netlist is a path relative to the project root")
        for pin, data in cell["pins"].items():
            if data.get("direction") == "input":
                _keys(data, ("direction", "rise_capacitance_pf", "fall_capacitance_pf", "capacitance_pf"), f"{here}: pin {pin}")
                for key in ("rise_capacitance_pf", "fall_capacitance_pf", "capacitance_pf"):
                    if _number(data[key], f"{here}: pin {pin} {key}") <= 0:
                        raise ResultsError(f"{here}: pin {pin} {key} is not positive")
            elif data.get("direction") == "output":
                _keys(data, ("direction", "function"), f"{here}: pin {pin}")
            else:
                raise ResultsError(f"{here}: pin {pin} is neither input nor output")
        if not isinstance(cell["leakage"], list) or not cell["leakage"]:
            raise ResultsError(f"{here}: no leakage")
        for at, entry in enumerate(cell["leakage"]):
            _keys(entry, ("when", "power_nw"), f"{here}: leakage[{at}]")
            if _number(entry["power_nw"], f"{here}: leakage[{at}]") < 0:
                raise ResultsError(f"{here}: leakage[{at}] is below zero")
        if not isinstance(cell["arcs"], list):
            raise ResultsError(f"{here}: arcs is not a list")
        for at, arc in enumerate(cell["arcs"]):
            there = f"{here}: arc {at}"
            _keys(arc, ARC_KEYS, there)
            for key in ("related_pin", "pin"):
                if arc[key] not in cell["pins"]:
                    raise ResultsError(f"{there}: {key} {arc[key]} is no pin")
            _index(arc["index_slew_ns"], f"{there}: index_slew_ns")
            _index(arc["index_load_pf"], f"{there}: index_load_pf")
            for key in TABLES:
                _table(arc[key], f"{there}: {key}")
            for key in ("rise_transition", "fall_transition"):
                if min(map(min, arc[key])) <= 0:
                    raise ResultsError(f"{there}: {key} has a value that is not positive")
    return content
