"""Characterisation results file."""

import json
import math
from pathlib import Path

from . import waveform as waveforms

THRESHOLDS = {"input_pct": 50, "output_pct": 50, "slew_lower_pct": 20, "slew_upper_pct": 80}
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy_pj", "fall_energy_pj")
SIZE = 7
CONSTRAINT_SIZE = 3
ARC_KEYS = ("related_pin", "pin", "timing_sense", "timing_type", "index_slew_ns", "index_load_pf") + TABLES
CELL_KEYS = ("netlist", "pins", "leakage", "arcs")
FLOP_KEYS = CELL_KEYS + ("ff", "constraints")
FF_KEYS = ("clocked_on", "next_state", "data", "scan_in", "scan_enable")
FF_ENABLE = "enable"  # an enable flop's ff has it too
INPUT_KEYS = ("direction", "rise_capacitance_pf", "fall_capacitance_pf", "capacitance_pf")
CLOCK_KEYS = INPUT_KEYS + ("clock", "internal_energy")
CONSTRAINT_KEYS = ("related_pin", "pin", "timing_type", "index_related_ns", "index_constrained_ns",
                   "rise_constraint", "fall_constraint")
PULSE_KEYS = ("related_pin", "pin", "timing_type", "index_related_ns", "rise_constraint", "fall_constraint")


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


def _index(values, where, size=SIZE):
    if not isinstance(values, list) or len(values) != size:
        raise ResultsError(f"{where} has not {size} values")
    for at, value in enumerate(values):
        _number(value, f"{where}[{at}]")
        if value <= 0 or (at and value <= values[at - 1]):
            raise ResultsError(f"{where} is not positive and strictly increasing at {at}")


def _table(rows, where, size=SIZE):
    if not isinstance(rows, list) or len(rows) != size:
        raise ResultsError(f"{where} has not {size} rows")
    for i, row in enumerate(rows):
        _row(row, f"{where}[{i}]", size)


def _row(values, where, size):
    if not isinstance(values, list) or len(values) != size:
        raise ResultsError(f"{where} has not {size} values")
    for j, value in enumerate(values):
        _number(value, f"{where}[{j}]")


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
        flop = isinstance(cell, dict) and "ff" in cell
        _keys(cell, FLOP_KEYS if flop else CELL_KEYS, here)
        if not isinstance(cell["netlist"], str) or cell["netlist"].startswith("/"):
            raise ResultsError(f"{here}: netlist is a path relative to the project root")
        clock = _ff(cell, here) if flop else None
        for pin, data in cell["pins"].items():
            if not isinstance(data, dict):
                raise ResultsError(f"{here}: pin {pin} is not an object")
            if data.get("direction") == "input":
                _keys(data, CLOCK_KEYS if pin == clock else INPUT_KEYS, f"{here}: pin {pin}")
                if pin == clock:
                    _clock(data, f"{here}: pin {pin}")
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
            kinds = (("non_unate",), "rising_edge", clock) if flop else (("positive_unate", "negative_unate"), "combinational", None)
            if arc["timing_sense"] not in kinds[0] or arc["timing_type"] != kinds[1] or (flop and arc["related_pin"] != clock):
                raise ResultsError(f"{there}: a {'flop' if flop else 'combinational cell'} takes timing_type {kinds[1]}, "
                                   f"timing_sense {' or '.join(kinds[0])}" + (f", related_pin {clock}" if flop else ""))
        if flop:
            if len(cell["arcs"]) != 1:
                raise ResultsError(f"{here}: a flop has one arc, {clock} to its output")
            _constraints(cell, clock, here)
    return content


def _ff(cell, where):
    """The clock pin of a flop's ff entry, checked."""
    ff = cell["ff"]
    keys = FF_KEYS + ((FF_ENABLE,) if isinstance(ff, dict) and FF_ENABLE in ff else ())
    _keys(ff, keys, f"{where}: ff")
    inputs = {pin for pin, data in cell["pins"].items() if isinstance(data, dict) and data.get("direction") == "input"}
    for key in keys:
        if not isinstance(ff[key], str) or (key != "next_state" and ff[key] not in inputs):
            raise ResultsError(f"{where}: ff {key} {ff[key]!r} is no input pin")
    if len({ff[key] for key in keys if key != "next_state"}) != len(keys) - 1:
        raise ResultsError(f"{where}: ff names a pin twice")
    return ff["clocked_on"]


def _clock(data, where):
    if data["clock"] is not True:
        raise ResultsError(f"{where}: clock is not true")
    energy = data["internal_energy"]
    _keys(energy, ("index_slew_ns", "rise_energy_pj", "fall_energy_pj"), f"{where}: internal_energy")
    _index(energy["index_slew_ns"], f"{where}: internal_energy index_slew_ns")
    for key in ("rise_energy_pj", "fall_energy_pj"):
        _row(energy[key], f"{where}: internal_energy {key}", SIZE)


def _constraints(cell, clock, where):
    """Setup and hold of each data, scan-in, scan-enable and enable pin, and the clock's pulse widths: each once."""
    ff, seen = cell["ff"], set()
    if not isinstance(cell["constraints"], list):
        raise ResultsError(f"{where}: constraints is not a list")
    for at, entry in enumerate(cell["constraints"]):
        there = f"{where}: constraint {at}"
        pulse = isinstance(entry, dict) and entry.get("timing_type") == "min_pulse_width"
        _keys(entry, PULSE_KEYS if pulse else CONSTRAINT_KEYS, there)
        if entry["related_pin"] != clock or entry["pin"] not in cell["pins"]:
            raise ResultsError(f"{there}: related_pin is not {clock}, or pin {entry['pin']} is no pin")
        _index(entry["index_related_ns"], f"{there}: index_related_ns", CONSTRAINT_SIZE)
        if pulse:
            if entry["pin"] != clock:
                raise ResultsError(f"{there}: a min_pulse_width is the clock's own")
            for key in ("rise_constraint", "fall_constraint"):
                _row(entry[key], f"{there}: {key}", CONSTRAINT_SIZE)
                if min(entry[key]) <= 0:
                    raise ResultsError(f"{there}: {key} has a width that is not positive")
        else:
            if entry["timing_type"] not in ("setup_rising", "hold_rising"):
                raise ResultsError(f"{there}: timing_type {entry['timing_type']!r} is none of setup_rising, hold_rising, min_pulse_width")
            _index(entry["index_constrained_ns"], f"{there}: index_constrained_ns", CONSTRAINT_SIZE)
            for key in ("rise_constraint", "fall_constraint"):
                _table(entry[key], f"{there}: {key}", CONSTRAINT_SIZE)
        key = (entry["pin"], entry["timing_type"])
        if key in seen:
            raise ResultsError(f"{there}: {entry['timing_type']} of {entry['pin']} is given twice")
        seen.add(key)
    roles = ("data", "scan_in", "scan_enable", FF_ENABLE)
    wanted = {(ff[role], kind) for role in roles if role in ff for kind in ("setup_rising", "hold_rising")}
    wanted.add((clock, "min_pulse_width"))
    if missing := sorted(wanted - seen):
        raise ResultsError(f"{where}: constraints lack {missing}")
