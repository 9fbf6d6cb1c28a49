"""Liberty writer."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

from liberty.boolean_functions import parse_boolean_function

from grims.pins import lef_pins

LIBRARY = "grims12t"
GENERATOR = "grims.char"
INPUT_MAX_TRANSITION_NS = 1.5
# Supply pins as the kit has them: pg_type and the bias pin beside each rail.
PG_PINS = {"VGND": ("primary_ground", "VNB"), "VNB": ("pwell", None),
           "VPB": ("nwell", None), "VPWR": ("primary_power", "VPB")}
GROUND_PINS = {"VGND", "VNB"}
# Results table -> Liberty group, in the order written.
TIMING_TABLES = {"cell_rise": "cell_rise", "cell_fall": "cell_fall",
                 "rise_transition": "rise_transition", "fall_transition": "fall_transition"}
ENERGY_TABLES = {"rise_energy_pj": "rise_power", "fall_energy_pj": "fall_power"}
SLEW_TABLES = {"rise_transition", "fall_transition"}
TIMING_SENSES = {"positive_unate", "negative_unate", "non_unate"}
# A flop's state variables (its ff group) and its constraint groups, in the order written.
FF_STATE = ("IQ", "IQ_N")
CONSTRAINT_TIMINGS = ("setup_rising", "hold_rising")
CONSTRAINT_TABLES = ("fall_constraint", "rise_constraint")  # Liberty's (alphabetical) order
# The pin roles of a scan flop: nextstate_type on the pin, signal_type in the test_cell. An enable
# flop's enable is Liberty's load pin.
NEXTSTATE_TYPES = {"data": "data", "scan_in": "scan_in", "scan_enable": "scan_enable", "enable": "load"}
OPTIONAL_ROLES = ("enable",)
TEST_SIGNALS = {"scan_in": "test_scan_in", "scan_enable": "test_scan_enable"}
CORNER_NAME = re.compile(r"^(?P<process>[a-z]{2})_(?P<sign>n?)(?P<temp>\d{3})C_(?P<volts>\d)v(?P<centivolts>\d{2})$")
PIN_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


class ResultsError(ValueError):
    """The results cannot make a trustworthy Liberty file."""


def fmt(value):
    """A number as written: 10 significant digits, so a rebuild from the same results is byte-identical."""
    return "%.10g" % value


def number(value, where, minimum=None):
    """VALUE as a finite float; refuses a missing point, NaN, inf and (with MINIMUM) a value below it."""
    if value is None:
        raise ResultsError(f"{where}: missing point")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ResultsError(f"{where}: {value!r} is not a number")
    if not math.isfinite(value):
        raise ResultsError(f"{where}: {value} is not finite")
    if minimum is not None and value < minimum:
        raise ResultsError(f"{where}: {value} is below {minimum}")
    return float(value)


def field(mapping, key, where, kind=None):
    if not isinstance(mapping, dict) or key not in mapping:
        raise ResultsError(f"{where}: no {key!r}")
    value = mapping[key]
    if kind is not None and not isinstance(value, kind):
        raise ResultsError(f"{where}.{key}: expected {kind.__name__}, found {type(value).__name__}")
    return value


def index(values, where, what):
    """A table index: strictly increasing, finite, not negative."""
    if not isinstance(values, list) or len(values) < 2:
        raise ResultsError(f"{where}: needs a list of at least 2 points")
    points = [number(v, f"{where}[{i}]") for i, v in enumerate(values)]
    for i, v in enumerate(points):
        if v < 0:
            raise ResultsError(f"{where}[{i}]: negative {what} {v}")
    for i in range(1, len(points)):
        if points[i] <= points[i - 1]:
            raise ResultsError(f"{where}: not increasing at [{i}] ({points[i - 1]} then {points[i]})")
    return points


def table(values, rows, columns, where, never_negative=None):
    """A [slew][load] table of ROWS x COLUMNS finite numbers; with NEVER_NEGATIVE (what they are), none below 0."""
    if not isinstance(values, list) or len(values) != rows:
        raise ResultsError(f"{where}: expected {rows} rows of slew, found {len(values) if isinstance(values, list) else values!r}")
    out = []
    for i, row in enumerate(values):
        if not isinstance(row, list) or len(row) != columns:
            raise ResultsError(f"{where}[{i}]: missing point: expected {columns} loads, found "
                               f"{len(row) if isinstance(row, list) else row!r}")
        out.append([number(v, f"{where}[{i}][{j}]") for j, v in enumerate(row)])
        for j, v in enumerate(out[-1]):
            if never_negative and v < 0:
                raise ResultsError(f"{where}[{i}][{j}]: negative {never_negative} {v}")
    return out


def function_pins(function, where):
    """Pin names of a Liberty boolean function; refuses one that does not parse."""
    if not isinstance(function, str) or not function.strip():
        raise ResultsError(f"{where}: empty function")
    try:
        parse_boolean_function(function)
    except Exception as error:
        raise ResultsError(f"{where}: cannot parse {function!r}: {error}") from None
    return set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", function))


def read_results(path):
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: no such results file")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ResultsError(f"{path}: not JSON: {error}") from None


def read_corner(results):
    corner = field(results, "corner", "results", dict)
    name = field(corner, "name", "corner", str)
    process = field(corner, "process", "corner", str)
    vdd = number(field(corner, "vdd", "corner"), "corner.vdd", 0)
    temp = number(field(corner, "temp", "corner"), "corner.temp")
    match = CORNER_NAME.match(name)
    if not match:
        raise ResultsError(f"corner.name {name!r} is not named as the kit's corners (e.g. tt_025C_1v80)")
    named_temp = int(match["temp"]) * (-1 if match["sign"] else 1)
    named_vdd = int(match["volts"]) + int(match["centivolts"]) / 100
    if match["process"] != process or named_temp != temp or abs(named_vdd - vdd) > 1e-9:
        raise ResultsError(f"corner {name!r} disagrees with process {process}, vdd {fmt(vdd)} V, temp {fmt(temp)} C")
    return {"name": name, "process": process, "vdd": vdd, "temp": temp}


def read_thresholds(results):
    thresholds = field(results, "thresholds", "results", dict)
    out = {k: number(field(thresholds, k, "thresholds"), f"thresholds.{k}", 0)
           for k in ("input_pct", "output_pct", "slew_lower_pct", "slew_upper_pct")}
    if any(v >= 100 for v in out.values()) or out["slew_lower_pct"] >= out["slew_upper_pct"]:
        raise ResultsError(f"thresholds {out}: each below 100 %, slew lower below upper")
    return out


def read_waveform(results):
    """The input edge as [time, share of swing] pairs: time increasing, share rising from 0 to 1."""
    waveform = field(results, "waveform", "results", list)
    if len(waveform) < 2 or not all(isinstance(p, list) and len(p) == 2 for p in waveform):
        raise ResultsError("waveform: expected a list of at least 2 [time, share] pairs")
    points = [(number(t, f"waveform[{i}] time"), number(s, f"waveform[{i}] share", 0))
              for i, (t, s) in enumerate(waveform)]
    for i in range(1, len(points)):
        if points[i][0] <= points[i - 1][0] or points[i][1] < points[i - 1][1]:
            raise ResultsError(f"waveform: time must increase and share must not fall, at [{i}]")
    if points[0][1] != 0 or points[-1][1] != 1:
        raise ResultsError("waveform: share must run from 0 to 1")
    return points


def lef_view(lef_dir, cell):
    """(width um, height um, signal pins, supply pins) of CELL from LEF_DIR/CELL.lef."""
    path = Path(lef_dir) / f"{cell}.lef"
    if not path.is_file():
        raise ResultsError(f"{cell}: no LEF {path.name} in the LEF folder")
    text = path.read_text()
    size = re.search(rf"^MACRO {re.escape(cell)}\n.*?^\s*SIZE ([\d.]+) BY ([\d.]+) ;", text, re.S | re.M)
    if not size:
        raise ResultsError(f"{cell}: {path.name} has no SIZE for MACRO {cell}")
    try:
        pins = lef_pins(path).get(cell)
    except ValueError as error:
        raise ResultsError(f"{cell}: {error}") from None
    if pins is None:
        raise ResultsError(f"{cell}: {path.name} has no MACRO {cell}")
    signal = {p for p, v in pins.items() if v["use"] in ("SIGNAL", "CLOCK")}
    supply = {p for p, v in pins.items() if v["use"] in ("POWER", "GROUND")}
    unknown = supply - PG_PINS.keys()
    if unknown:
        raise ResultsError(f"{cell}: supply pins {sorted(unknown)} are not among {sorted(PG_PINS)}")
    other = set(pins) - signal - supply
    if other:
        raise ResultsError(f"{cell}: LEF pins {sorted(other)} are neither signal nor supply")
    return float(size[1]), float(size[2]), signal, supply


def read_cell(name, cell, lef_dir):
    """One cell's results, checked, in the shape the writer needs."""
    where = name
    if not PIN_NAME.match(name):
        raise ResultsError(f"{name!r} is not a cell name")
    netlist = field(cell, "netlist", where, str)
    if netlist != f"build/extracted/{name}.spice":
        raise ResultsError(f"{where}: netlist {netlist!r} is not the `signoff extract` netlist build/extracted/{name}.spice")
    width, height, lef_signal, supply = lef_view(lef_dir, name)

    pins = field(cell, "pins", where, dict)
    if set(pins) != lef_signal:
        raise ResultsError(f"{where}: signal pins {sorted(pins)} differ from the LEF's {sorted(lef_signal)}")
    if pins and not {"VPWR", "VGND"} <= supply:
        raise ResultsError(f"{where}: signal pins need VPWR and VGND, the LEF has {sorted(supply)}")
    inputs, outputs = {}, {}
    for pin, data in pins.items():
        at = f"{where}/{pin}"
        direction = field(data, "direction", at, str)
        if direction == "input":
            rise = number(field(data, "rise_capacitance_pf", at), f"{at} rise_capacitance_pf", 0)
            fall = number(field(data, "fall_capacitance_pf", at), f"{at} fall_capacitance_pf", 0)
            whole = number(field(data, "capacitance_pf", at), f"{at} capacitance_pf", 0)
            inputs[pin] = {"rise": rise, "fall": fall, "whole": whole}
            if "internal_energy" in data:
                inputs[pin]["energy"] = read_pin_energy(data["internal_energy"], f"{at} internal_energy")
        elif direction == "output":
            outputs[pin] = {"function": field(data, "function", at, str)}
        else:
            raise ResultsError(f"{at}: direction {direction!r} is neither input nor output")
    ff = read_ff(cell["ff"], where, inputs, outputs) if "ff" in cell else None
    for pin, data in outputs.items():
        named = function_pins(data["function"], f"{where}/{pin} function")
        missing = named - set(inputs) - set(FF_STATE if ff else ())
        if missing:
            raise ResultsError(f"{where}/{pin}: function {data['function']!r} names {sorted(missing)}, not input pins of the cell")
        data["depends"] = named - set(FF_STATE) | ({ff["clocked_on"]} if ff and named & set(FF_STATE) else set())

    leakage = field(cell, "leakage", where, list)
    if not leakage:
        raise ResultsError(f"{where}: no leakage state")
    states = []
    for i, state in enumerate(leakage):
        at = f"{where} leakage[{i}]"
        when = field(state, "when", at, str)
        power = number(field(state, "power_nw", at), f"{at} power_nw")
        if when:
            missing = function_pins(when, f"{at} when") - set(inputs) - (set(outputs) if ff else set())
            if missing:
                raise ResultsError(f"{at}: when {when!r} names {sorted(missing)}, not input pins of the cell")
        states.append((when, power))
    whens = [w for w, _ in states]
    if len(set(whens)) != len(whens) or ("" in whens and len(whens) > 1):
        raise ResultsError(f"{where}: leakage states {whens} repeat, or mix a state with no condition among others")

    arcs = []
    for i, arc in enumerate(field(cell, "arcs", where, list)):
        arcs.append(read_arc(arc, f"{where} arcs[{i}]", inputs, outputs, ff))
    pairs = [(a["related_pin"], a["pin"]) for a in arcs]
    if len(set(pairs)) != len(pairs):
        raise ResultsError(f"{where}: repeated arc among {pairs}")
    for pin, data in outputs.items():
        for related in sorted(data["depends"]):
            if (related, pin) not in pairs:
                raise ResultsError(f"{where}: no arc from {related} to {pin}, which its function names")
    constraints = read_constraints(cell, where, inputs, ff) if ff else []
    if ff and "energy" not in inputs[ff["clocked_on"]]:
        raise ResultsError(f"{where}/{ff['clocked_on']}: no internal_energy of the clock pin")
    return {"name": name, "netlist": netlist, "area": width * height, "supply": supply,
            "inputs": inputs, "outputs": outputs, "leakage": states, "arcs": arcs, "ff": ff,
            "constraints": constraints}


def read_ff(ff, where, inputs, outputs):
    """A flop's ff entry: clock, next state, data, scan-in and scan-enable pins, and an enable pin if it
    has one. The next state is a function of the inputs and, with an enable, of the stored output, which
    is written as the ff's state IQ."""
    out = {}
    roles = ("clocked_on", *NEXTSTATE_TYPES)
    for key in roles:
        if key in OPTIONAL_ROLES and not (isinstance(ff, dict) and key in ff):
            continue
        out[key] = field(ff, key, f"{where} ff", str)
        if out[key] not in inputs:
            raise ResultsError(f"{where} ff: {key} {out[key]!r} is not an input pin")
    if len(set(out.values())) != len(out):
        raise ResultsError(f"{where} ff: a pin has two roles")
    next_state = field(ff, "next_state", f"{where} ff", str)
    stored = set(outputs) if "enable" in out else set()
    missing = function_pins(next_state, f"{where} ff next_state") - set(inputs) - stored
    if missing:
        raise ResultsError(f"{where} ff: next_state names {sorted(missing)}, not input pins of the cell"
                           + ("" if "enable" in out else " (only an enable flop reads its output)"))
    for pin in stored:
        next_state = re.sub(rf"\b{re.escape(pin)}\b", FF_STATE[0], next_state)
    out["next_state"] = next_state
    return out


def read_pin_energy(energy, where):
    """An input pin's own internal energy: 1-D tables over its slew."""
    slews = index(field(energy, "index_slew_ns", where), f"{where} index_slew_ns", "slew")
    tables = {}
    for key in ENERGY_TABLES:
        values = field(energy, key, where, list)
        if len(values) != len(slews):
            raise ResultsError(f"{where} {key}: missing point: expected {len(slews)} slews, found {len(values)}")
        tables[key] = [number(v, f"{where} {key}[{i}]") for i, v in enumerate(values)]
    return {"slews": slews, "tables": tables}


def read_constraints(cell, where, inputs, ff):
    """Setup and hold of the data, scan-in, scan-enable and enable pins, and the clock's minimum pulse
    widths: each once, every table full and finite, pulse widths positive."""
    out, seen = [], set()
    for i, entry in enumerate(field(cell, "constraints", where, list)):
        at = f"{where} constraints[{i}]"
        related, pin = field(entry, "related_pin", at, str), field(entry, "pin", at, str)
        kind = field(entry, "timing_type", at, str)
        at = f"{at} {kind} {related}->{pin}"
        if related != ff["clocked_on"] or pin not in inputs:
            raise ResultsError(f"{at}: related_pin is not the clock {ff['clocked_on']}, or {pin!r} is not an input pin")
        related_slews = index(field(entry, "index_related_ns", at), f"{at} index_related_ns", "slew")
        found = {"related_pin": related, "pin": pin, "timing_type": kind, "related": related_slews}
        if kind == "min_pulse_width":
            if pin != related:
                raise ResultsError(f"{at}: a minimum pulse width is the clock's own")
            for key in CONSTRAINT_TABLES:
                values = table([field(entry, key, at, list)], 1, len(related_slews), f"{at} {key}", "pulse width")[0]
                if min(values) <= 0:
                    raise ResultsError(f"{at} {key}: a pulse width that is not positive")
                found[key] = values
        elif kind in CONSTRAINT_TIMINGS:
            found["constrained"] = index(field(entry, "index_constrained_ns", at), f"{at} index_constrained_ns", "slew")
            for key in CONSTRAINT_TABLES:
                found[key] = table(field(entry, key, at), len(related_slews), len(found["constrained"]), f"{at} {key}")
        else:
            raise ResultsError(f"{at}: timing_type {kind!r} is none of {CONSTRAINT_TIMINGS} or min_pulse_width")
        if (pin, kind) in seen:
            raise ResultsError(f"{at}: given twice")
        seen.add((pin, kind))
        out.append(found)
    wanted = {(ff[key], kind) for key in NEXTSTATE_TYPES if key in ff for kind in CONSTRAINT_TIMINGS}
    wanted.add((ff["clocked_on"], "min_pulse_width"))
    if missing := sorted(wanted - seen):
        raise ResultsError(f"{where}: no constraint {missing}")
    return out


def read_arc(arc, where, inputs, outputs, ff=None):
    related = field(arc, "related_pin", where, str)
    pin = field(arc, "pin", where, str)
    if related not in inputs:
        raise ResultsError(f"{where}: related_pin {related!r} is not an input pin")
    if pin not in outputs:
        raise ResultsError(f"{where}: pin {pin!r} is not an output pin")
    where = f"{where} {related}->{pin}"
    sense = field(arc, "timing_sense", where, str)
    if sense not in TIMING_SENSES:
        raise ResultsError(f"{where}: timing_sense {sense!r} is not one of {sorted(TIMING_SENSES)}")
    kind = field(arc, "timing_type", where, str)
    if ff and (kind != "rising_edge" or related != ff["clocked_on"] or sense != "non_unate"):
        raise ResultsError(f"{where}: a flop's arc is rising_edge, non_unate, from its clock {ff['clocked_on']}")
    if not ff and kind != "combinational":
        raise ResultsError(f"{where}: timing_type {kind!r}: only combinational arcs are written")
    slews = index(field(arc, "index_slew_ns", where), f"{where} index_slew_ns", "slew")
    loads = index(field(arc, "index_load_pf", where), f"{where} index_load_pf", "load")
    tables = {}
    for key in (*TIMING_TABLES, *ENERGY_TABLES):
        never_negative = "slew" if key in SLEW_TABLES else None
        tables[key] = table(field(arc, key, where), len(slews), len(loads), f"{where} {key}", never_negative)
    return {"related_pin": related, "pin": pin, "timing_sense": sense, "timing_type": kind,
            "slews": slews, "loads": loads, "tables": tables}


def read(results, lef_dir):
    """Every part of RESULTS the Liberty file needs, checked."""
    if not isinstance(results, dict):
        raise ResultsError("results: not a JSON object")
    generator = field(results, "generator", "results", str)
    if generator != GENERATOR:
        raise ResultsError(f"results: generator {generator!r}, expected {GENERATOR!r}")
    cells = field(results, "cells", "results", dict)
    if not cells:
        raise ResultsError("results: no cell")
    return {"corner": read_corner(results), "thresholds": read_thresholds(results),
            "waveform": read_waveform(results),
            "cells": [read_cell(name, cells[name], lef_dir) for name in sorted(cells)]}


# ---- writing ----------------------------------------------------------------

def template_names(rows, columns):
    return f"delay_{rows}x{columns}", f"energy_{rows}x{columns}"


def index_text(values):
    return '"' + ", ".join(fmt(v) for v in values) + '"'


def table_lines(group, template, slews, loads, values, indent):
    pad = " " * indent
    rows = [index_text(row) for row in values]
    return [f'{pad}{group} ("{template}") {{',
            f"{pad}    index_1({index_text(slews)});",
            f"{pad}    index_2({index_text(loads)});",
            f"{pad}    values({rows[0]}, \\",
            *(f"{pad}        {row}, \\" for row in rows[1:-1]),
            f"{pad}        {rows[-1]});",
            f"{pad}}}"]


def header_lines(data):
    corner, th = data["corner"], data["thresholds"]
    name = corner["name"]
    waveform = ", ".join(f"[{fmt(t)}, {fmt(s)}]" for t, s in data["waveform"])
    vdd = fmt(corner["vdd"])
    lines = [
        "/* Generated by grims/liberty.py from the characteriser's results (grims.char); do not edit.",
        f"   Corner {name}: process {corner['process']}, {vdd} V, {fmt(corner['temp'])} C.",
        "   Each cell's figures come from its netlist extracted by `signoff extract`, named in the cell.",
        "   Input edge: the characteriser's inverter-cascade edge, as in the sign-off configuration's",
        f"   [models] waveform (time, share of swing): [{waveform}].",
        "   Tables [input slew][output load]; times ns, capacitances pF, internal energy pJ per",
        "   output transition (supply energy less leakage and, on a rising output, the load's C V^2),",
        "   leakage nW. Input pins: rise_ and fall_capacitance are the charge drawn up to the pin's 50 %",
        "   crossing over half the swing (the load a driver sees to its delay threshold); capacitance is",
        "   the charge over the whole edge over the swing (what a driver's supply gives: for power). */",
    ]
    if any(cell["ff"] for cell in data["cells"]):
        lines[-1] = lines[-1].removesuffix(" */")
        lines += [
            "   Flip-flops: setup, hold and minimum pulse width are the least values (bisection, 12 steps) at",
            "   which the flop stores the right level with clock-to-output at most 110 % of nominal; the clock",
            "   pin's internal power is the supply's energy per clock edge that leaves the output idle. */",
        ]
    lines += [
        f'library ("{LIBRARY}__{name}") {{',
        '    technology ("cmos");',
        '    delay_model : "table_lookup";',
        '    bus_naming_style : "%s[%d]";',
        '    time_unit : "1ns";',
        '    voltage_unit : "1V";',
        '    leakage_power_unit : "1nW";',
        '    current_unit : "1mA";',
        '    pulling_resistance_unit : "1kohm";',
        '    capacitive_load_unit (1, "pf");',
        "    default_cell_leakage_power : 0;",
        "    default_fanout_load : 1;",
        "    default_inout_pin_cap : 0;",
        "    default_input_pin_cap : 0;",
        "    default_output_pin_cap : 0;",
        f"    default_max_transition : {fmt(INPUT_MAX_TRANSITION_NS)};",
        f'    default_operating_conditions : "{name}";',
        f'    operating_conditions ("{name}") {{',
        f"        voltage : {vdd};",
        "        process : 1;",
        f"        temperature : {fmt(corner['temp'])};",
        '        tree_type : "balanced_tree";',
        "    }",
    ]
    sizes = sorted({(len(a["slews"]), len(a["loads"])) for c in data["cells"] for a in c["arcs"]})
    for rows, columns in sizes:
        delay, energy = template_names(rows, columns)
        numbers_1 = index_text(range(1, rows + 1))
        numbers_2 = index_text(range(1, columns + 1))
        lines += [f'    lu_table_template ("{delay}") {{',
                  '        variable_1 : "input_net_transition";',
                  '        variable_2 : "total_output_net_capacitance";',
                  f"        index_1({numbers_1});", f"        index_2({numbers_2});", "    }",
                  f'    power_lut_template ("{energy}") {{',
                  '        variable_1 : "input_transition_time";',
                  '        variable_2 : "total_output_net_capacitance";',
                  f"        index_1({numbers_1});", f"        index_2({numbers_2});", "    }"]
    lines += flop_template_lines(data["cells"])
    for pin in sorted({p for c in data["cells"] for p in c["supply"]}):
        lines.append(f'    voltage_map ("{pin}", {"0" if pin in GROUND_PINS else vdd});')
    lines += [
        f"    input_threshold_pct_fall : {fmt(th['input_pct'])};",
        f"    input_threshold_pct_rise : {fmt(th['input_pct'])};",
        "    nom_process : 1;",
        f"    nom_temperature : {fmt(corner['temp'])};",
        f"    nom_voltage : {vdd};",
        f"    output_threshold_pct_fall : {fmt(th['output_pct'])};",
        f"    output_threshold_pct_rise : {fmt(th['output_pct'])};",
        "    slew_derate_from_library : 1;",
        f"    slew_lower_threshold_pct_fall : {fmt(th['slew_lower_pct'])};",
        f"    slew_lower_threshold_pct_rise : {fmt(th['slew_lower_pct'])};",
        f"    slew_upper_threshold_pct_fall : {fmt(th['slew_upper_pct'])};",
        f"    slew_upper_threshold_pct_rise : {fmt(th['slew_upper_pct'])};",
    ]
    return lines


def flop_template_lines(cells):
    """The templates of flops' tables: constraints (related x constrained slew), pulse widths and a
    clock pin's energy (one slew index). Nothing for a library without flops."""
    lines = []
    for size in sorted({len(c["related"]) for cell in cells for c in cell["constraints"]}):
        numbers = index_text(range(1, size + 1))
        lines += [f'    lu_table_template ("{constraint_template(size)}") {{', '        variable_1 : "related_pin_transition";',
                  f"        index_1({numbers});", "    }"]
    for rows, columns in sorted({(len(c["related"]), len(c["constrained"])) for cell in cells for c in cell["constraints"]
                                 if "constrained" in c}):
        lines += [f'    lu_table_template ("{constraint_template(rows, columns)}") {{',
                  '        variable_1 : "related_pin_transition";', '        variable_2 : "constrained_pin_transition";',
                  f"        index_1({index_text(range(1, rows + 1))});", f"        index_2({index_text(range(1, columns + 1))});", "    }"]
    for size in sorted({len(pin["energy"]["slews"]) for cell in cells for pin in cell["inputs"].values() if "energy" in pin}):
        lines += [f'    power_lut_template ("{pin_energy_template(size)}") {{', '        variable_1 : "input_transition_time";',
                  f"        index_1({index_text(range(1, size + 1))});", "    }"]
    return lines


def constraint_template(rows, columns=None):
    return f"constraint_{rows}x{columns}" if columns else f"constraint_{rows}"


def pin_energy_template(size):
    return f"energy_{size}"


def row_table_lines(group, template, index_values, values, indent):
    pad = " " * indent
    return [f'{pad}{group} ("{template}") {{', f"{pad}    index_1({index_text(index_values)});",
            f"{pad}    values({index_text(values)});", f"{pad}}}"]


def constraint_lines(constraint, indent):
    """One timing group of a constraint: setup_rising, hold_rising or min_pulse_width."""
    pad = " " * indent
    lines = [f"{pad}timing () {{"]
    for key in CONSTRAINT_TABLES[:1]:
        lines += constraint_table(constraint, key, indent + 4)
    lines.append(f'{pad}    related_pin : "{constraint["related_pin"]}";')
    for key in CONSTRAINT_TABLES[1:]:
        lines += constraint_table(constraint, key, indent + 4)
    return lines + [f'{pad}    timing_type : "{constraint["timing_type"]}";', f"{pad}}}"]


def constraint_table(constraint, key, indent):
    if "constrained" in constraint:
        template = constraint_template(len(constraint["related"]), len(constraint["constrained"]))
        return table_lines(key, template, constraint["related"], constraint["constrained"], constraint[key], indent)
    return row_table_lines(key, constraint_template(len(constraint["related"])), constraint["related"], constraint[key], indent)


def clock_pin_lines(cell, pin):
    """A flop's clock pin: clock : "true", its own internal power, its minimum pulse widths."""
    caps, energy = cell["inputs"][pin], cell["inputs"][pin]["energy"]
    template = pin_energy_template(len(energy["slews"]))
    lines = [f'        pin ("{pin}") {{',
             f"            capacitance : {fmt(caps['whole'])};",
             '            clock : "true";',
             '            direction : "input";',
             f"            fall_capacitance : {fmt(caps['fall'])};",
             "            internal_power () {"]
    for key, group in sorted(ENERGY_TABLES.items(), key=lambda item: item[1]):
        lines += row_table_lines(group, template, energy["slews"], energy["tables"][key], 16)
    lines += ["            }",
              f"            max_transition : {fmt(INPUT_MAX_TRANSITION_NS)};",
              '            related_ground_pin : "VGND";',
              '            related_power_pin : "VPWR";',
              f"            rise_capacitance : {fmt(caps['rise'])};"]
    for constraint in (c for c in cell["constraints"] if c["pin"] == pin):
        lines += constraint_lines(constraint, 12)
    return lines + ["        }"]


def data_pin_lines(cell, pin):
    """A flop's data, scan-in, scan-enable or enable pin, with its setup and hold."""
    caps, ff = cell["inputs"][pin], cell["ff"]
    role = next(key for key in NEXTSTATE_TYPES if ff.get(key) == pin)
    lines = [f'        pin ("{pin}") {{',
             f"            capacitance : {fmt(caps['whole'])};",
             '            clock : "false";',
             '            direction : "input";',
             f"            fall_capacitance : {fmt(caps['fall'])};",
             f"            max_transition : {fmt(INPUT_MAX_TRANSITION_NS)};",
             f'            nextstate_type : "{NEXTSTATE_TYPES[role]}";',
             '            related_ground_pin : "VGND";',
             '            related_power_pin : "VPWR";',
             f"            rise_capacitance : {fmt(caps['rise'])};"]
    for kind in CONSTRAINT_TIMINGS:
        for constraint in (c for c in cell["constraints"] if c["pin"] == pin and c["timing_type"] == kind):
            lines += constraint_lines(constraint, 12)
    return lines + ["        }"]


def ff_lines(ff, next_state, indent):
    pad = " " * indent
    return [f'{pad}ff ("{FF_STATE[0]}", "{FF_STATE[1]}") {{', f'{pad}    clocked_on : "{ff["clocked_on"]}";',
            f'{pad}    next_state : "{next_state}";', f"{pad}}}"]


def test_cell_lines(cell):
    """The non-scan view, as the kit writes it: the ff on the data pin (and the enable, which keeps the
    state while low) alone, and the scan pins' roles."""
    ff = cell["ff"]
    next_state = ff["data"]
    if "enable" in ff:
        next_state = f"({ff['data']}&{ff['enable']}) | ({FF_STATE[0]}&!{ff['enable']})"
    lines = ["        test_cell () {", *ff_lines(ff, next_state, 12)]
    roles = {ff[key]: signal for key, signal in TEST_SIGNALS.items()}
    for pin in sorted(cell["inputs"]):
        lines += [f'            pin ("{pin}") {{', '                direction : "input";']
        if pin in roles:
            lines.append(f'                signal_type : "{roles[pin]}";')
        lines.append("            }")
    for pin in sorted(cell["outputs"]):
        lines += [f'            pin ("{pin}") {{', '                direction : "output";',
                  f'                function : "{cell["outputs"][pin]["function"]}";',
                  '                signal_type : "test_scan_out";', "            }"]
    return lines + ["        }"]


def cell_lines(cell):
    name, supply = cell["name"], cell["supply"]
    lines = ["", f'    cell ("{name}") {{', f"        /* figures from {cell['netlist']} */"]
    for when, power in cell["leakage"]:
        if when:
            lines += ["        leakage_power () {", f"            value : {fmt(power)};",
                      f'            when : "{when}";', "        }"]
    lines += [f"        area : {fmt(round(cell['area'], 6))};",
              f"        cell_leakage_power : {fmt(sum(p for _, p in cell['leakage']) / len(cell['leakage']))};"]
    if cell["ff"]:
        lines += ff_lines(cell["ff"], cell["ff"]["next_state"], 8)
    for pin in sorted(supply):
        kind, bias = PG_PINS[pin]
        lines += [f'        pg_pin ("{pin}") {{', f'            pg_type : "{kind}";']
        if bias is None:
            lines.append('            physical_connection : "device_layer";')
        elif bias in supply:
            lines.append(f'            related_bias_pin : "{bias}";')
        lines += [f'            voltage_name : "{pin}";', "        }"]
    for pin in sorted(cell["inputs"]):
        if cell["ff"]:
            lines += (clock_pin_lines if pin == cell["ff"]["clocked_on"] else data_pin_lines)(cell, pin)
            continue
        caps = cell["inputs"][pin]
        lines += [f'        pin ("{pin}") {{',
                  f"            capacitance : {fmt(caps['whole'])};",
                  '            direction : "input";',
                  f"            fall_capacitance : {fmt(caps['fall'])};",
                  f"            max_transition : {fmt(INPUT_MAX_TRANSITION_NS)};",
                  '            related_ground_pin : "VGND";',
                  '            related_power_pin : "VPWR";',
                  f"            rise_capacitance : {fmt(caps['rise'])};",
                  "        }"]
    for pin in sorted(cell["outputs"]):
        arcs = sorted((a for a in cell["arcs"] if a["pin"] == pin), key=lambda a: a["related_pin"])
        lines += [f'        pin ("{pin}") {{',
                  '            direction : "output";',
                  f'            function : "{cell["outputs"][pin]["function"]}";']
        for arc in arcs:
            _, energy = template_names(len(arc["slews"]), len(arc["loads"]))
            lines += ["            internal_power () {", f'                related_pin : "{arc["related_pin"]}";']
            for key, group in ENERGY_TABLES.items():
                lines += table_lines(group, energy, arc["slews"], arc["loads"], arc["tables"][key], 16)
            lines.append("            }")
        if arcs:
            lines.append(f"            max_capacitance : {fmt(max(a['loads'][-1] for a in arcs))};")
        lines += ['            related_ground_pin : "VGND";', '            related_power_pin : "VPWR";']
        for arc in arcs:
            delay, _ = template_names(len(arc["slews"]), len(arc["loads"]))
            lines += ["            timing () {",
                      f'                related_pin : "{arc["related_pin"]}";',
                      f'                timing_sense : "{arc["timing_sense"]}";',
                      f'                timing_type : "{arc["timing_type"]}";']
            for key, group in TIMING_TABLES.items():
                lines += table_lines(group, delay, arc["slews"], arc["loads"], arc["tables"][key], 16)
            lines.append("            }")
        lines.append("        }")
    if cell["ff"]:
        lines += test_cell_lines(cell)
    lines.append("    }")
    return lines


def liberty_text(results, lef_dir):
    """The Liberty library of one corner's RESULTS (parsed JSON); raises ResultsError."""
    data = read(results, lef_dir)
    lines = header_lines(data)
    for cell in data["cells"]:
        lines += cell_lines(cell)
    lines.append("}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m grims.liberty",
        description="Write one corner's characterisation results (grims.char) as one Liberty library, areas from the "
                    "cell LEFs. A results file with a missing, non-finite or out-of-order figure is refused: nothing "
                    "is written and the exit status is 1.",
        epilog="example: python3 -m grims.liberty --results build/char/tt_025C_1v80/results.json --lef-dir views/lef "
               "--out build/lib/grims12t__tt_025C_1v80.lib")
    parser.add_argument("--results", required=True, help="build/char/CORNER/results.json")
    parser.add_argument("--lef-dir", required=True, help="folder of the cell LEFs (CELL.lef)")
    parser.add_argument("--out", required=True, help="the Liberty file to write")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        results = read_results(args.results)
        text = liberty_text(results, args.lef_dir)
        library = f"{LIBRARY}__{results['corner']['name']}"
        if out.name != f"{library}.lib":
            raise ResultsError(f"library {library} would be written to {out.name}, not {library}.lib")
    except ResultsError as error:
        print(f"grims.liberty: {args.results}: {error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
