"""Verilog models from a Liberty library."""

import argparse
import math
import re
import sys
from pathlib import Path

import sympy
from liberty.boolean_functions import parse_boolean_function
from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parent.parent
SLEW_POINT = 2  # third input-slew index (index_1), counted from 0
LOAD_POINT = 2  # third output-load index (index_2), counted from 0
CONSTRAINT_POINT = (1, 1)  # middle related (clock) and constrained slew of a 3 x 3 constraint table
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")  # posedge, negedge of the constrained pin
CONSTRAINT_TIMINGS = ("setup_rising", "hold_rising")  # $setuphold order: (setup, hold)
DELAY_TABLES = ("cell_rise", "cell_fall")  # specify order: (rise, fall)
RANGE_MARGIN = 0.05  # signoff's liberty check: each delay within 0.95 x min .. 1.05 x max of its table
PRIMITIVES = {sympy.And: "and", sympy.Or: "or", sympy.Xor: "xor"}
NEGATED_PRIMITIVES = {sympy.And: "nand", sympy.Or: "nor", sympy.Xor: "xnor"}


class LibertyError(ValueError):
    """The Liberty file lacks what a Verilog model needs."""


def fmt(value):
    """A delay as written: 10 significant digits, as grims/liberty.py writes the tables."""
    return "%.10g" % value


def text(value):
    """An attribute's text, quoted or not."""
    return str(getattr(value, "value", value))


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise LibertyError(f"{path}: cannot read: {error}") from None
    for key in ("time_unit", "capacitive_load_unit"):
        if key not in library:
            raise LibertyError(f"{path}: no {key}")
    if text(library["time_unit"]) != "1ns":
        raise LibertyError(f"{path}: time_unit {text(library['time_unit'])}, the models' timescale needs 1ns")
    load_unit = [text(v).lower() for v in library["capacitive_load_unit"]]
    if len(load_unit) != 2 or float(load_unit[0]) != 1 or load_unit[1] != "pf":
        raise LibertyError(f"{path}: capacitive_load_unit {load_unit}, expected (1, pf)")
    if not library.get_groups("cell"):
        raise LibertyError(f"{path}: no cell")
    return library


def table_index(library, table, key, where):
    """index_1 or index_2 of TABLE, from its template where the table has none."""
    if key in table:
        return [float(v) for v in table.get_array(key).ravel()]
    templates = library.get_groups("lu_table_template", text(table.args[0])) if table.args else []
    if len(templates) == 1 and key in templates[0]:
        return [float(v) for v in templates[0].get_array(key).ravel()]
    raise LibertyError(f"{where}: no {key}")


def read_table(library, timing, name, where, point=(SLEW_POINT, LOAD_POINT)):
    """{slews, loads, values} of the 2-D table NAME in a timing group ([index_1][index_2], whatever the
    indices are); refuses a missing one, or one that has no entry at point."""
    where = f"{where} {name}"
    tables = timing.get_groups(name)
    if len(tables) != 1:
        raise LibertyError(f"{where}: expected one table, found {len(tables)}")
    table = tables[0]
    if "values" not in table:
        raise LibertyError(f"{where}: no values")
    try:
        slews = table_index(library, table, "index_1", where)
        loads = table_index(library, table, "index_2", where)
        values = [[float(v) for v in row] for row in table.get_array("values")]
    except (ValueError, TypeError, AttributeError) as error:
        raise LibertyError(f"{where}: cannot read the table: {error}") from None
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise LibertyError(f"{where}: values are not {len(slews)} x {len(loads)}")
    if len(slews) <= point[0] or len(loads) <= point[1]:
        raise LibertyError(f"{where}: {len(slews)} x {len(loads)} points, the model's point is [{point[0]}][{point[1]}]")
    if not all(math.isfinite(v) for row in values for v in row):
        raise LibertyError(f"{where}: a value is not finite")
    return {"slews": slews, "loads": loads, "values": values}


def read_ff(group, name):
    """{state, clocked_on, next_state} of a cell's ff group, or None; a cell with more is refused."""
    groups = group.get_groups("ff")
    if not groups:
        return None
    if len(groups) > 1 or len(groups[0].args) != 2:
        raise LibertyError(f"{name}: only one ff group with two state names is modelled")
    ff = groups[0]
    for key in ("clocked_on", "next_state"):
        if key not in ff:
            raise LibertyError(f"{name}: ff group with no {key}")
    return {"state": [text(arg) for arg in ff.args], "clocked_on": text(ff["clocked_on"]), "next_state": text(ff["next_state"])}


def read_cells(library):
    """[{name, inputs, outputs: {pin: function}, supplies, arcs, ff, constraints}] of every cell, in the
    file's order."""
    cells = []
    for group in library.get_groups("cell"):
        name = text(group.args[0])
        ff = read_ff(group, name)
        inputs, outputs, arcs, constraints = [], {}, [], []
        for pin in group.get_groups("pin"):
            pin_name = text(pin.args[0])
            where = f"{name}/{pin_name}"
            direction = text(pin.get("direction", ""))
            if direction == "input":
                inputs.append(pin_name)
                if ff and text(pin.get("nextstate_type", "")) == "data":
                    ff["data"] = pin_name
                for timing in pin.get_groups("timing"):
                    kind = text(timing.get("timing_type", ""))
                    if ff and kind in CONSTRAINT_TIMINGS:
                        constraints.append(read_constraint(library, timing, pin_name, where))
                    elif not (ff and kind == "min_pulse_width"):  # a width has no $setuphold
                        raise LibertyError(f"{where}: timing_type {kind!r} on an input is not modelled")
            elif direction == "output":
                if "function" not in pin:
                    raise LibertyError(f"{where}: output with no function")
                outputs[pin_name] = text(pin["function"])
                for timing in pin.get_groups("timing"):
                    arcs.append(read_arc(library, timing, pin_name, where, ff))
            else:
                raise LibertyError(f"{where}: direction {direction!r}: only input and output pins are modelled")
        state = set(ff["state"]) if ff else set()
        for pin, function in outputs.items():
            missing = free_pins(function, f"{name}/{pin}") - set(inputs) - state
            if missing:
                raise LibertyError(f"{name}/{pin}: function {function!r} names {sorted(missing)}, not input pins")
        if ff:
            # An enable flop's next state reads its own state, which the model's reg feeds back
            named = free_pins(ff["next_state"], f"{name} ff")
            missing = named - set(inputs) - {ff["state"][0]}
            if missing or ff["clocked_on"] not in inputs:
                raise LibertyError(f"{name}: ff names {sorted(missing) or ff['clocked_on']}, not input pins")
            ff.setdefault("data", sorted(named - {ff["state"][0]})[0])
        for arc in arcs + constraints:
            if arc["related_pin"] not in inputs:
                raise LibertyError(f"{name}/{arc['pin']}: related_pin {arc['related_pin']!r} is not an input pin")
        supplies = [text(p.args[0]) for p in group.get_groups("pg_pin")]
        cells.append({"name": name, "inputs": inputs, "outputs": outputs, "supplies": supplies, "arcs": arcs,
                      "ff": ff, "constraints": constraints})
    return cells


def read_constraint(library, timing, pin, where):
    """A setup_rising or hold_rising group: its rise and fall constraint tables, [related][constrained]."""
    if "related_pin" not in timing:
        raise LibertyError(f"{where}: timing group with no related_pin")
    kind, related = text(timing["timing_type"]), text(timing["related_pin"])
    where = f"{where} {kind} from {related}"
    return {"related_pin": related, "pin": pin, "timing_type": kind,
            "tables": {name: read_table(library, timing, name, where, CONSTRAINT_POINT) for name in CONSTRAINT_TABLES}}


def read_arc(library, timing, pin, where, ff=None):
    if "related_pin" not in timing:
        raise LibertyError(f"{where}: timing group with no related_pin")
    related = text(timing["related_pin"])
    where = f"{where} timing from {related}"
    kind = text(timing.get("timing_type", "combinational"))
    if ff and (kind != "rising_edge" or related != ff["clocked_on"]):
        raise LibertyError(f"{where}: timing_type {kind!r}: a flop's arcs are rising_edge from {ff['clocked_on']}")
    if not ff and kind != "combinational":
        raise LibertyError(f"{where}: timing_type {kind!r}: only combinational arcs are modelled")
    if "when" in timing:
        raise LibertyError(f"{where}: conditional (when) arcs are not modelled")
    return {"related_pin": related, "pin": pin,
            "tables": {name: read_table(library, timing, name, where) for name in DELAY_TABLES}}


def free_pins(function, where):
    try:
        return {str(s) for s in parse_boolean_function(function).free_symbols}
    except Exception as error:
        raise LibertyError(f"{where}: cannot parse function {function!r}: {error}") from None


def expression(node):
    """A sympy boolean expression as Verilog."""
    if node is sympy.true:
        return "1'b1"
    if node is sympy.false:
        return "1'b0"
    if isinstance(node, sympy.Symbol):
        return str(node)
    if isinstance(node, sympy.Not):
        return "~" + operand(node.args[0])
    operators = {sympy.And: " & ", sympy.Or: " | ", sympy.Xor: " ^ "}
    for kind, operator in operators.items():
        if isinstance(node, kind):
            return operator.join(operand(a) for a in node.args)
    raise LibertyError(f"cannot write {node} in Verilog")


def operand(node):
    inner = expression(node)
    return inner if isinstance(node, (sympy.Symbol, sympy.Not)) or node in (sympy.true, sympy.false) else f"({inner})"


def primitive(node):
    """(gate, inputs) when one Verilog gate primitive computes NODE, else None."""
    if isinstance(node, sympy.Symbol):
        return "buf", [str(node)]
    negated = isinstance(node, sympy.Not)
    inner = node.args[0] if negated else node
    if negated and isinstance(inner, sympy.Symbol):
        return "not", [str(inner)]
    for kind in PRIMITIVES:
        if isinstance(inner, kind) and all(isinstance(a, sympy.Symbol) for a in inner.args):
            gate = (NEGATED_PRIMITIVES if negated else PRIMITIVES)[kind]
            return gate, sorted(str(a) for a in inner.args)
    return None


def source_name(lib_path):
    """The Liberty file as the header names it: relative to the project, else its file name alone."""
    path = Path(lib_path).resolve()
    try:
        return path.relative_to(ROOT).as_posix()
    except ValueError:
        return path.name


def delay_comment(name, table):
    slew, load = table["slews"][SLEW_POINT], table["loads"][LOAD_POINT]
    return (f"// {name} at index_1[{SLEW_POINT}] = {fmt(slew)} ns (input slew), "
            f"index_2[{LOAD_POINT}] = {fmt(load)} pF (output load)")


def constraint_comment(constraint, edge_table):
    """Names the setup and hold tables of one $setuphold and its point."""
    table = constraint["tables"][edge_table]
    i, j = CONSTRAINT_POINT
    return (f"// {' and '.join(CONSTRAINT_TIMINGS)} {edge_table} at index_1[{i}] = {fmt(table['slews'][i])} ns "
            f"({constraint['related_pin']} slew), index_2[{j}] = {fmt(table['loads'][j])} ns ({constraint['pin']} slew)")


def setuphold_lines(cell):
    """$setuphold(posedge CLOCK, posedge|negedge PIN, SETUP, HOLD) of each constrained pin and edge."""
    lines, i, j = [], *CONSTRAINT_POINT
    by = {(c["pin"], c["timing_type"]): c for c in cell["constraints"]}
    for pin in sorted({c["pin"] for c in cell["constraints"]}):
        setup, hold = by[pin, CONSTRAINT_TIMINGS[0]], by[pin, CONSTRAINT_TIMINGS[1]]
        for edge, table in zip(("posedge", "negedge"), CONSTRAINT_TABLES):
            values = [fmt(c["tables"][table]["values"][i][j]) for c in (setup, hold)]
            lines.append(f"        $setuphold(posedge {setup['related_pin']}, {edge} {pin}, {values[0]}, {values[1]}); "
                         + constraint_comment(setup, table))
    return lines


def flop_lines(cell):
    """The stored state: a reg set on the clock's rising edge; its complement where a function uses it."""
    ff = cell["ff"]
    state, complement = ff["state"]
    lines = [f'    // Liberty ff ("{state}", "{complement}"): clocked_on {ff["clocked_on"]}, next_state {ff["next_state"]}',
             f"    reg {state};",
             f"    always @(posedge {ff['clocked_on']}) {state} <= {expression(parse_boolean_function(ff['next_state']))};"]
    if any(complement in free_pins(function, cell["name"]) for function in cell["outputs"].values()):
        lines += [f"    wire {complement};", f"    not ({complement}, {state});"]
    return lines


def module_text(cell, source):
    """The Verilog model of one cell read by read_cells."""
    name = cell["name"]
    ports = [f"output wire {p}" for p in sorted(cell["outputs"])] + [f"input wire {p}" for p in sorted(cell["inputs"])]
    about = ("the Liberty cell's function and its delays (ns) at one table point; no supply pins" if ports else
             f"no signal pin, so an empty module; its supply pins ({', '.join(cell['supplies']) or 'none'}) are not modelled")
    if cell.get("ff"):
        about = ("the Liberty cell's ff and function, its delays (ns) at one table point and its setup and hold (ns) "
                 "at the middle of each constraint table; no supply pins")
    lines = [f"// Generated by grims/verilog.py from {source}; do not edit.",
             f"// {name}: {about}.",
             "`timescale 1ns/1ps", "`default_nettype none", "`celldefine"]
    if not ports:
        lines += [f"module {name};", "endmodule"]
    else:
        lines.append(f"module {name} (" + ", ".join(ports) + ");")
        if cell.get("ff"):
            lines += flop_lines(cell)
        for pin in sorted(cell["outputs"]):
            function = cell["outputs"][pin]
            node = parse_boolean_function(function)
            gate = primitive(node)
            lines.append(f"    // Liberty function: {function}")
            if gate:
                lines.append(f"    {gate[0]} ({', '.join([pin, *gate[1]])});")
            else:
                lines.append(f"    assign {pin} = {expression(node)};")
        if cell["arcs"]:
            lines += ["", "    specify"]
            for arc in sorted(cell["arcs"], key=lambda a: (a["pin"], a["related_pin"])):
                rise, fall = (arc["tables"][t] for t in DELAY_TABLES)
                head = f"        ({arc['related_pin']} => {arc['pin']}) = ("
                if cell.get("ff"):
                    head = f"        (posedge {arc['related_pin']} => ({arc['pin']} +: {cell['ff']['data']})) = ("
                rise_value = fmt(rise["values"][SLEW_POINT][LOAD_POINT]) + ","
                fall_value = fmt(fall["values"][SLEW_POINT][LOAD_POINT]) + ");"
                width = max(len(rise_value), len(fall_value)) + 2
                lines += [head + rise_value.ljust(width) + delay_comment("cell_rise", rise),
                          " " * len(head) + fall_value.ljust(width) + delay_comment("cell_fall", fall)]
            lines += setuphold_lines(cell)
            lines.append("    endspecify")
        lines.append("endmodule")
    lines += ["`endcelldefine", "`default_nettype wire"]
    return "\n".join(lines) + "\n"


def write_models(lib_path, out_dir):
    """Write OUT_DIR/CELL.v for each cell of the Liberty file; returns the paths written."""
    library = read_library(lib_path)
    cells = read_cells(library)
    texts = {cell["name"]: module_text(cell, source_name(lib_path)) for cell in cells}
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for name, body in texts.items():
        path = out_dir / f"{name}.v"
        path.write_text(body)
        written.append(path)
    return written


# ---- checking: which table entry each specify delay is ----------------------

PATH = re.compile(r"^\s*\((?:posedge\s+)?(\w+)\s*=>\s*\(?(\w+)(?:\s*\+:\s*\w+\))?\)\s*=\s*\(\s*(\S+?)\s*,\s*(//[^\n]*)?\n"
                  r"\s*(\S+?)\s*\)\s*;\s*(//[^\n]*)?$", re.M)
COMMENT = re.compile(r"//\s*(\w+) at index_1\[(\d+)\] = (\S+) ns .*index_2\[(\d+)\] = (\S+) pF")
SETUPHOLD = re.compile(r"^\s*\$setuphold\(\s*posedge\s+(\w+)\s*,\s*(posedge|negedge)\s+(\w+)\s*,\s*([^,\s]+)\s*,\s*([^)\s]+)\s*\)\s*;"
                       r"\s*(//[^\n]*)?$", re.M)
CONSTRAINT_COMMENT = re.compile(r"//\s*setup_rising and hold_rising (\w+) at index_1\[(\d+)\] = (\S+) ns .*"
                                r"index_2\[(\d+)\] = (\S+) ns")


def close(a, b):
    return math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-15)


def delay_faults(where, position, written, comment, table, fault):
    """Faults of one specify delay: the stated table and point, the value there, the table's range."""
    expected = DELAY_TABLES[position]
    try:
        value = float(written)
    except ValueError:
        fault(f"{where}: {expected} delay {written!r} is not a number")
        return
    stated = COMMENT.search(comment or "")
    if not stated:
        fault(f"{where}: {expected} delay {written} does not state its table and point")
    else:
        name, i, slew, j, load = stated.groups()
        i, j = int(i), int(j)
        if name != expected:
            fault(f"{where}: delay {position + 1} states table {name}, the {'rise' if position == 0 else 'fall'} delay is {expected}")
        if (i, j) != (SLEW_POINT, LOAD_POINT):
            fault(f"{where}: {expected} stated at [{i}][{j}], the model's point is [{SLEW_POINT}][{LOAD_POINT}]")
        elif not (close(float(slew), table["slews"][i]) and close(float(load), table["loads"][j])):
            fault(f"{where}: {expected} states slew {slew} ns, load {load} pF; the Liberty's index has "
                  f"{fmt(table['slews'][i])} ns, {fmt(table['loads'][j])} pF")
    liberty_value = table["values"][SLEW_POINT][LOAD_POINT]
    if not close(value, liberty_value):
        fault(f"{where}: {expected} delay {written}, the Liberty has {fmt(liberty_value)} at [{SLEW_POINT}][{LOAD_POINT}]")
    flat = [v for row in table["values"] for v in row]
    low, high = min(flat), max(flat)
    low, high = low - RANGE_MARGIN * abs(low), high + RANGE_MARGIN * abs(high)
    if not low <= value <= high:
        fault(f"{where}: {expected} delay {written} lies outside the table's range {fmt(low)} .. {fmt(high)}")


def specify_faults(verilog_path, lib_path):
    """Differences between a model's specify delays and its Liberty cell: [] when every delay is the
    stated table's value at the model's point, in rise-then-fall order, within the table's range."""
    source = Path(verilog_path).read_text()
    module = re.search(r"^\s*module\s+(\w+)", source, re.M)
    if not module:
        return [f"{verilog_path}: no module"]
    cells = {c["name"]: c for c in read_cells(read_library(lib_path))}
    cell = cells.get(module[1])
    if cell is None:
        return [f"{verilog_path}: module {module[1]} is not a cell of {Path(lib_path).name}"]
    faults = []
    specify = re.search(r"\bspecify\b(.*?)\bendspecify\b", source, re.S)
    paths = PATH.findall(specify[1]) if specify else []
    if specify and len(paths) != specify[1].count("=>"):
        faults.append(f"{module[1]}: {specify[1].count('=>')} specify paths, {len(paths)} in the form (A => Y) = (RISE, FALL);")
    arcs = {(a["related_pin"], a["pin"]): a for a in cell["arcs"]}
    seen = set()
    for related, pin, rise, rise_comment, fall, fall_comment in paths:
        where = f"{module[1]} ({related} => {pin})"
        arc = arcs.get((related, pin))
        if arc is None:
            faults.append(f"{where}: no such timing arc in the Liberty")
            continue
        if (related, pin) in seen:
            faults.append(f"{where}: repeated")
        seen.add((related, pin))
        for position, (written, comment) in enumerate(((rise, rise_comment), (fall, fall_comment))):
            delay_faults(where, position, written, comment, arc["tables"][DELAY_TABLES[position]], faults.append)
    for related, pin in sorted(set(arcs) - seen):
        faults.append(f"{module[1]} ({related} => {pin}): Liberty arc with no specify path")
    if cell.get("ff") and specify:
        faults += setuphold_faults(module[1], cell, specify[1])
    elif "$setuphold" in (specify[1] if specify else ""):
        faults.append(f"{module[1]}: $setuphold in a cell with no ff")
    return faults


def constraint_faults(where, label, written, table, stated, fault):
    """Faults of one setup or hold value: the value at the stated point, within the table's range."""
    try:
        value = float(written)
    except ValueError:
        fault(f"{where}: {label} {written!r} is not a number")
        return
    i, j = CONSTRAINT_POINT
    if stated and not close(value, table["values"][i][j]):
        fault(f"{where}: {label} {written}, the Liberty has {fmt(table['values'][i][j])} at [{i}][{j}]")
    flat = [v for row in table["values"] for v in row]
    low, high = min(flat), max(flat)
    low, high = low - RANGE_MARGIN * abs(low), high + RANGE_MARGIN * abs(high)
    if not low <= value <= high:
        fault(f"{where}: {label} {written} lies outside the table's range {fmt(low)} .. {fmt(high)}")


def setuphold_faults(name, cell, specify):
    """Each $setuphold: the stated tables and point, setup then hold, the edge that names the table,
    each value within its table's range; and one for each constrained pin and edge."""
    faults, seen = [], set()
    checks = SETUPHOLD.findall(specify)
    if len(checks) != specify.count("$setuphold"):
        faults.append(f"{name}: {specify.count('$setuphold')} $setuphold, {len(checks)} in the form "
                      "$setuphold(posedge CLK, posedge|negedge PIN, SETUP, HOLD); // tables and point")
    by = {(c["pin"], c["timing_type"]): c for c in cell["constraints"]}
    for clock, edge, pin, setup, hold, comment in checks:
        where = f"{name} $setuphold(posedge {clock}, {edge} {pin})"
        table = CONSTRAINT_TABLES[edge == "negedge"]
        pair = [by.get((pin, kind)) for kind in CONSTRAINT_TIMINGS]
        if None in pair or any(c["related_pin"] != clock for c in pair):
            faults.append(f"{where}: no setup_rising and hold_rising of {pin} from {clock} in the Liberty")
            continue
        if (pin, edge) in seen:
            faults.append(f"{where}: repeated")
        seen.add((pin, edge))
        stated = CONSTRAINT_COMMENT.search(comment or "")
        ok = bool(stated)
        if not stated:
            faults.append(f"{where}: does not state its tables and point")
        else:
            named, i, related_slew, j, constrained_slew = stated.groups()
            index = pair[0]["tables"][table]
            if named != table:
                faults.append(f"{where}: states {named}, a {edge} of {pin} is its {table}")
                ok = False
            if (int(i), int(j)) != CONSTRAINT_POINT:
                faults.append(f"{where}: stated at [{i}][{j}], the model's point is {list(CONSTRAINT_POINT)}")
                ok = False
            elif not (close(float(related_slew), index["slews"][int(i)]) and close(float(constrained_slew), index["loads"][int(j)])):
                faults.append(f"{where}: states slews {related_slew} ns and {constrained_slew} ns, the Liberty's index has "
                              f"{fmt(index['slews'][int(i)])} ns and {fmt(index['loads'][int(j)])} ns")
        for label, written, constraint in zip(("setup", "hold"), (setup, hold), pair):
            constraint_faults(where, f"{label} ({constraint['timing_type']} {table})", written, constraint["tables"][table], ok,
                              faults.append)
    for pin in sorted({c["pin"] for c in cell["constraints"]}):
        for edge in ("posedge", "negedge"):
            if (pin, edge) not in seen:
                faults.append(f"{name} {edge} {pin}: Liberty setup and hold with no $setuphold")
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m grims.verilog",
        description="Write OUT_DIR/CELL.v for each cell of a Liberty library: the cell's function, and specify delays "
                    "at the tables' third slew and third load point. A Liberty file that lacks a table, a unit or a pin "
                    "that a model needs is refused with exit status 1.",
        epilog="example: python3 -m grims.verilog --lib views/lib/grims12t__tt_025C_1v80.lib --out-dir build/verilog")
    parser.add_argument("--lib", required=True, help="the Liberty file (views/lib/grims12t__CORNER.lib)")
    parser.add_argument("--out-dir", required=True, help="folder for CELL.v")
    args = parser.parse_args(argv)
    try:
        write_models(args.lib, args.out_dir)
    except LibertyError as error:
        print(f"grims.verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
