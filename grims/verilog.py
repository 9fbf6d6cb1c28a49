"""Verilog models from a Liberty library: each cell's function, and its delays at one table point.

    python3 -m grims.verilog --lib views/lib/grims12t__tt_025C_1v80.lib --out-dir views/verilog

Writes OUT_DIR/CELL.v for each cell. Each timing arc becomes one specify path whose rise and fall
delays are cell_rise and cell_fall at the tables' third slew and third load point. A Liberty file
that lacks a table, a unit or a pin the model needs is refused: the exit is 1.
"""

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


def read_table(library, timing, name, where):
    """{slews, loads, values} of the 2-D table NAME in a timing group; refuses a missing or short one."""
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
    if len(slews) <= SLEW_POINT or len(loads) <= LOAD_POINT:
        raise LibertyError(f"{where}: {len(slews)} x {len(loads)} points, the model's point is [{SLEW_POINT}][{LOAD_POINT}]")
    if not all(math.isfinite(v) for row in values for v in row):
        raise LibertyError(f"{where}: a value is not finite")
    return {"slews": slews, "loads": loads, "values": values}


def read_cells(library):
    """[{name, inputs, outputs: {pin: function}, supplies, arcs}] of every cell, in the file's order."""
    cells = []
    for group in library.get_groups("cell"):
        name = text(group.args[0])
        inputs, outputs, arcs = [], {}, []
        for pin in group.get_groups("pin"):
            pin_name = text(pin.args[0])
            where = f"{name}/{pin_name}"
            direction = text(pin.get("direction", ""))
            if direction == "input":
                inputs.append(pin_name)
            elif direction == "output":
                if "function" not in pin:
                    raise LibertyError(f"{where}: output with no function")
                outputs[pin_name] = text(pin["function"])
                for timing in pin.get_groups("timing"):
                    arcs.append(read_arc(library, timing, pin_name, where))
            else:
                raise LibertyError(f"{where}: direction {direction!r}: only input and output pins are modelled")
        for pin, function in outputs.items():
            missing = free_pins(function, f"{name}/{pin}") - set(inputs)
            if missing:
                raise LibertyError(f"{name}/{pin}: function {function!r} names {sorted(missing)}, not input pins")
        for arc in arcs:
            if arc["related_pin"] not in inputs:
                raise LibertyError(f"{name}/{arc['pin']}: related_pin {arc['related_pin']!r} is not an input pin")
        supplies = [text(p.args[0]) for p in group.get_groups("pg_pin")]
        cells.append({"name": name, "inputs": inputs, "outputs": outputs, "supplies": supplies, "arcs": arcs})
    return cells


def read_arc(library, timing, pin, where):
    if "related_pin" not in timing:
        raise LibertyError(f"{where}: timing group with no related_pin")
    related = text(timing["related_pin"])
    where = f"{where} timing from {related}"
    kind = text(timing.get("timing_type", "combinational"))
    if kind != "combinational":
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


def module_text(cell, source):
    """The Verilog model of one cell read by read_cells."""
    name = cell["name"]
    ports = [f"output wire {p}" for p in sorted(cell["outputs"])] + [f"input wire {p}" for p in sorted(cell["inputs"])]
    about = ("the Liberty cell's function and its delays (ns) at one table point; no supply pins" if ports else
             f"no signal pin, so an empty module; its supply pins ({', '.join(cell['supplies']) or 'none'}) are not modelled")
    lines = [f"// Generated by grims/verilog.py from {source}; do not edit.",
             f"// {name}: {about}.",
             "`timescale 1ns/1ps", "`default_nettype none", "`celldefine"]
    if not ports:
        lines += [f"module {name};", "endmodule"]
    else:
        lines.append(f"module {name} (" + ", ".join(ports) + ");")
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
                rise_value = fmt(rise["values"][SLEW_POINT][LOAD_POINT]) + ","
                fall_value = fmt(fall["values"][SLEW_POINT][LOAD_POINT]) + ");"
                width = max(len(rise_value), len(fall_value)) + 2
                lines += [head + rise_value.ljust(width) + delay_comment("cell_rise", rise),
                          " " * len(head) + fall_value.ljust(width) + delay_comment("cell_fall", fall)]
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

PATH = re.compile(r"^\s*\((\w+)\s*=>\s*(\w+)\)\s*=\s*\(\s*(\S+?)\s*,\s*(//[^\n]*)?\n\s*(\S+?)\s*\)\s*;\s*(//[^\n]*)?$", re.M)
COMMENT = re.compile(r"//\s*(\w+) at index_1\[(\d+)\] = (\S+) ns .*index_2\[(\d+)\] = (\S+) pF")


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
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m grims.verilog", description=__doc__.splitlines()[0])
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
