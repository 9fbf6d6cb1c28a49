"""Cell definitions (cells/CELL/cell.toml)."""

import argparse
import itertools
import re
import sys
import tomllib
from pathlib import Path

from liberty.boolean_functions import parse_boolean_function

from . import template
from .netlist import symbol_ports

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF_CONFIG = Path("signoff") / "grims12t.toml"
DEFINITION = "cell.toml"

KINDS = ("combinational", "flop", "tap", "fill")
PIN_KINDS = {"data": ("input", "output"), "clock": ("input",), "scan": ("input",), "scan_enable": ("input",),
             "enable": ("input",), "power": ("inout",), "ground": ("inout",)}
SUPPLY_KINDS = ("power", "ground")
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
TOP_KEYS = {"kind", "function", "sites", "leakage", "pins", "arcs", "char"}
ARC_KEYS = ("related_pin", "pin", "timing_sense", "timing_type", "side")
CHAR_KEYS = ("index_slew_ns", "index_load_pf", "drive_ohms", "own_load_pf", "capacitance_point")
FLOP_CHAR_KEYS = ("constraint_slew_ns", "clock_to_q_ns", "constraint_window_ns")
# A flop's inputs by role: the pin of each kind
FF_PIN_KINDS = {"clocked_on": "clock", "data": "data", "scan_in": "scan", "scan_enable": "scan_enable"}
# An enable flop holds its output while the enable is low, so its next state reads the output too.
FF_ENABLE_KIND = "enable"
# A flop's output pin has Liberty's ff state (grims.liberty FF_STATE) as its function.
FLOP_STATE = "IQ"
FLOP_FUNCTION = re.compile(r"^(\w+)\s*<=\s*(.+?)\s+on\s+(\w+)\s+rise$")


class DefinitionError(ValueError):
    """A cell definition that is missing, garbled or at odds with its cell."""


def shown(path, root=ROOT):
    """PATH relative to ROOT where it lies below it."""
    path, root = Path(path).resolve(), Path(root).resolve()
    return path.relative_to(root).as_posix() if path.is_relative_to(root) else str(path)


def definition_path(name, root=ROOT):
    return Path(root) / "cells" / name / DEFINITION


def library_cells(root=ROOT):
    """The library's cells, as the sign-off configuration lists them ([library] cells)."""
    path = Path(root) / SIGNOFF_CONFIG
    where = shown(path, root)
    config = read_toml(path, where)
    section = config.get("library")
    cells = section.get("cells") if isinstance(section, dict) else None
    named = isinstance(cells, list) and all(isinstance(name, str) and re.fullmatch(r"[A-Za-z_]\w*", name) for name in cells)
    if not named or not cells:
        raise DefinitionError(f"{where}: [library] cells is not a list of cell names")
    if len(set(cells)) != len(cells):
        raise DefinitionError(f"{where}: [library] cells names a cell twice")
    return list(cells)


def load(name, root=ROOT):
    """The cell's definition in the characteriser's form."""
    return characteriser(definition(name, root))


def library(root=ROOT):
    """{name: load(name)} of every library cell, in the configuration's order."""
    return {name: load(name, root) for name in library_cells(root)}


def definition(name, root=ROOT):
    """The cell's definition, checked, as read from its cell.toml."""
    path = definition_path(name, root)
    if not path.is_file():
        raise DefinitionError(f"{name} has no definition: {shown(path, root)} is missing")
    return read(path, shown(path, root))


def read(path, where=None):
    """The definition in PATH, checked; the cell's name is its folder's."""
    where = where or shown(path)
    return Checker(where).check(Path(path).parent.name, read_toml(path, where))


def read_toml(path, where):
    """The TOML file at PATH; errors name it as WHERE."""
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except OSError as error:
        raise DefinitionError(f"{where}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise DefinitionError(f"{where}: not TOML ({error})") from None


class Checker:
    """The rules of a definition; each failure names the file."""

    def __init__(self, where):
        self.where = where

    def fail(self, message):
        raise DefinitionError(f"{self.where}: {message}")

    def check(self, name, data):
        # Check the kind, width and pins
        unknown = sorted(set(data) - TOP_KEYS)
        if unknown:
            self.fail(f"unknown keys {', '.join(unknown)}")
        kind = data.get("kind")
        if kind not in KINDS:
            self.fail(f"kind {kind!r} is none of {', '.join(KINDS)}")
        sites = data.get("sites")
        if not isinstance(sites, int) or isinstance(sites, bool) or sites < 1:
            self.fail(f"sites {sites!r} is not a whole number of sites")
        pins = self.pins(data.get("pins"))
        inputs = [pin for pin, entry in pins.items() if entry["direction"] == "input"]
        outputs = [pin for pin, entry in pins.items() if entry["direction"] == "output"]
        cell = {"name": name, "kind": kind, "sites": sites, "pins": pins}

        # Accept supplies alone in a tap or fill
        if kind in ("tap", "fill"):
            if inputs or outputs:
                self.fail(f"a {kind} cell has supply pins alone")
            for key in ("function", "arcs", "char"):
                if key in data:
                    self.fail(f"a {kind} cell has no {key}")
            cell["leakage"] = self.leakage(data.get("leakage"), [], [])
            return cell

        # Check the logic and its figures
        if not inputs or not outputs:
            self.fail(f"a {kind} cell needs an input and an output pin")
        function = data.get("function")
        if not isinstance(function, str) or not function.strip():
            self.fail("function is missing")
        cell["function"] = function
        if kind == "combinational":
            cell["outputs"] = self.combinational(function, inputs, outputs)
            cell["arcs"] = self.arcs(data.get("arcs"), inputs, outputs)
            cell["char"] = self.char(data.get("char"), CHAR_KEYS)
            stored = []
        else:
            if data.get("arcs"):
                self.fail("a flop's arc runs from its clock to its output; give no arcs")
            cell["ff"] = self.ff(function, pins, outputs)
            cell["outputs"] = {cell["ff"]["output"]: FLOP_STATE}
            cell["arcs"] = []
            cell["char"] = self.char(data.get("char"), CHAR_KEYS + FLOP_CHAR_KEYS)
            clock = cell["ff"]["clocked_on"]
            inputs = [clock] + [pin for pin in inputs if pin != clock]
            stored = [cell["ff"]["output"]]
        cell["leakage"] = self.leakage(data.get("leakage"), inputs, stored)
        return cell

    def pins(self, pins):
        if not isinstance(pins, dict):
            self.fail("no [pins] table")
        for pin, entry in pins.items():
            if not re.fullmatch(r"[A-Za-z_]\w*", pin):
                self.fail(f"pin name {pin!r} is not an identifier")
            if not isinstance(entry, dict) or set(entry) != {"direction", "kind"} or \
                    not all(isinstance(value, str) for value in entry.values()):
                self.fail(f"pin {pin} needs direction and kind, and nothing else")
            if entry["kind"] not in PIN_KINDS:
                self.fail(f"pin {pin}: kind {entry['kind']!r} is none of {', '.join(PIN_KINDS)}")
            if entry["direction"] not in PIN_KINDS[entry["kind"]]:
                self.fail(f"pin {pin}: a {entry['kind']} pin is {' or '.join(PIN_KINDS[entry['kind']])}, "
                          f"not {entry['direction']!r}")
        if not any(entry["kind"] == "power" for entry in pins.values()) or \
                not any(entry["kind"] == "ground" for entry in pins.values()):
            self.fail("pins need a power and a ground pin")
        return pins

    def expression(self, text, pins, what):
        """Every truth value of a Liberty expression over PINS: {levels: 0 or 1}."""
        try:
            parsed = parse_boolean_function(text)
        except Exception as error:
            self.fail(f"{what} {text!r} cannot be parsed as a Liberty function ({type(error).__name__})")
        strangers = sorted(str(symbol) for symbol in parsed.free_symbols if str(symbol) not in pins)
        if strangers:
            self.fail(f"{what} {text!r}: {', '.join(strangers)} is no input pin")
        return {levels: int(bool(parsed.subs({symbol: bool(levels[pins.index(str(symbol))]) for symbol in parsed.free_symbols})))
                for levels in itertools.product((0, 1), repeat=len(pins))}

    def combinational(self, function, inputs, outputs):
        """{output: Liberty function} from "Y = expression" statements, separated by ';'."""
        found = {}
        for statement in function.split(";"):
            pin, equals, expression = statement.partition("=")
            pin, expression = pin.strip(), expression.strip()
            if not equals or pin not in outputs or not expression:
                self.fail(f"function {function!r}: {statement.strip()!r} is not OUTPUT = expression")
            if pin in found:
                self.fail(f"function {function!r} sets {pin} twice")
            self.expression(expression, inputs, "function")
            found[pin] = expression
        if set(found) != set(outputs):
            self.fail(f"function {function!r} does not set every output ({', '.join(outputs)})")
        return found

    def arcs(self, arcs, inputs, outputs):
        if not isinstance(arcs, list) or not arcs:
            self.fail("a combinational cell needs [[arcs]]")
        found = []
        for arc in arcs:
            if not isinstance(arc, dict):
                self.fail("an arc is not a table")
            unknown = sorted(set(arc) - set(ARC_KEYS))
            if unknown:
                self.fail(f"arc: unknown keys {', '.join(unknown)}")
            arc = {"side": {}, **arc}
            related, pin = arc.get("related_pin"), arc.get("pin")
            if related not in inputs or pin not in outputs:
                self.fail(f"arc {related} -> {pin}: related_pin must be an input and pin an output")
            if arc.get("timing_sense") not in TIMING_SENSES:
                self.fail(f"arc {related} -> {pin}: timing_sense {arc.get('timing_sense')!r} is none of {', '.join(TIMING_SENSES)}")
            if arc.get("timing_type") != "combinational":
                self.fail(f"arc {related} -> {pin}: timing_type must be combinational")
            side = arc["side"]
            if not isinstance(side, dict) or set(side) != set(inputs) - {related} or \
                    any(level not in (0, 1) or isinstance(level, bool) for level in side.values()):
                self.fail(f"arc {related} -> {pin}: side must hold every other input at 0 or 1")
            found.append({key: arc[key] for key in ARC_KEYS})
        return found

    def char(self, table, keys):
        if not isinstance(table, dict):
            self.fail("no [char] table")
        if set(table) != set(keys):
            missing, unknown = sorted(set(keys) - set(table)), sorted(set(table) - set(keys))
            self.fail("[char]" + (f" lacks {', '.join(missing)}" if missing else "")
                      + (f" has unknown keys {', '.join(unknown)}" if unknown else ""))
        found = {}
        for key in keys:
            value = table[key]
            if key == "capacitance_point":
                continue
            if key.startswith(("index_", "constraint_slew")):
                if not isinstance(value, list) or not value or not all(positive(v) for v in value) or \
                        any(b <= a for a, b in zip(value, value[1:])):
                    self.fail(f"[char] {key} is not a rising list of positive numbers")
                found[key] = tuple(value)
            elif not positive(value):
                self.fail(f"[char] {key} {value!r} is not a positive number")
            else:
                found[key] = value
        point = table["capacitance_point"]
        sizes = (len(found["index_slew_ns"]), len(found["index_load_pf"]))
        if not isinstance(point, list) or len(point) != 2 or \
                not all(isinstance(i, int) and not isinstance(i, bool) and 0 <= i < size for i, size in zip(point, sizes)):
            self.fail(f"[char] capacitance_point {point!r} is no (slew, load) position of the index")
        found["capacitance_point"] = tuple(point)
        return found

    def ff(self, function, pins, outputs):
        """The flop's ff: clock, output and next state from "Q <= expression on CLK rise", roles from pin kinds."""
        found = FLOP_FUNCTION.match(function.strip())
        if not found:
            self.fail(f"function {function!r} is not 'OUTPUT <= expression on CLOCK rise'")
        output, next_state, clock = found.groups()
        if outputs != [output]:
            self.fail(f"function {function!r}: {output} must be the flop's one output pin")
        ff = {"output": output, "next_state": next_state}
        for key, kind in FF_PIN_KINDS.items():
            named = [pin for pin, entry in pins.items() if entry["direction"] == "input" and entry["kind"] == kind]
            if len(named) != 1:
                self.fail(f"a flop needs one input pin of kind {kind}, not {len(named)}")
            ff[key] = named[0]
        if clock != ff["clocked_on"]:
            self.fail(f"function {function!r}: {clock} is not the clock pin {ff['clocked_on']}")
        enables = [pin for pin, entry in pins.items() if entry["direction"] == "input" and entry["kind"] == FF_ENABLE_KIND]
        if len(enables) > 1:
            self.fail(f"a flop has at most one input pin of kind {FF_ENABLE_KIND}, not {len(enables)}")
        inputs = [pin for pin, entry in pins.items() if entry["direction"] == "input"]
        if len(inputs) != len(FF_PIN_KINDS) + len(enables):
            self.fail(f"inputs {', '.join(inputs)} are not one clock, data, scan in and scan enable, and at most one enable")
        variables = [ff["data"], ff["scan_in"], ff["scan_enable"]]
        keys = ["clocked_on", "next_state", "output", "data", "scan_in", "scan_enable"]
        if enables:
            ff["enable"] = enables[0]
            variables += [ff["enable"], output]
            keys.append("enable")
        self.expression(next_state, variables, "function")
        return {key: ff[key] for key in keys}

    def leakage(self, leakage, inputs, stored):
        """(when, levels) of each state: the inputs' levels, clock first, then a flop's stored output."""
        pins = inputs + stored
        if leakage == "all":
            every = itertools.product((0, 1), repeat=len(pins))
        elif isinstance(leakage, list) and leakage:
            every = []
            for state in leakage:
                if not isinstance(state, dict) or set(state) != set(pins) or \
                        any(level not in (0, 1) or isinstance(level, bool) for level in state.values()):
                    self.fail(f"leakage state {state!r} must give every one of {', '.join(pins) or 'no pin'} at 0 or 1")
                every.append(tuple(state[pin] for pin in pins))
            if len(set(every)) != len(every):
                self.fail("leakage gives a state twice")
        else:
            self.fail('leakage must be "all" or a list of states')
        states = []
        for levels in every:
            state = dict(zip(pins, levels))
            states.append(("&".join(pin if level else f"!{pin}" for pin, level in state.items()), state))
        return states


def positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0


def characteriser(cell):
    """The form grims.char takes: signal pins only, the ff as "flop", the [char] figures at top level."""
    pins = {}
    for pin, entry in cell["pins"].items():
        if entry["kind"] in SUPPLY_KINDS:
            continue
        pins[pin] = {"direction": entry["direction"]}
        if entry["direction"] == "output":
            pins[pin]["function"] = cell["outputs"][pin]
    found = {"name": cell["name"], "pins": pins}
    if "ff" in cell:
        found["flop"] = dict(cell["ff"])
    found |= {"leakage": cell["leakage"], "arcs": cell.get("arcs", [])}
    return found | cell.get("char", {})


def check(name, root=ROOT):
    """Check the definition against the cell's symbol (pin names) and layout (width in sites)."""
    cell = definition(name, root)
    folder = Path(root) / "cells" / name
    wrong = []
    symbol = folder / f"{name}.sym"
    try:
        ports = symbol_ports(symbol)
    except (OSError, ValueError) as error:
        raise DefinitionError(f"{shown(symbol, root)}: cannot be read ({error})") from None
    extra, lacking = [pin for pin in cell["pins"] if pin not in ports], [pin for pin in ports if pin not in cell["pins"]]
    if extra:
        wrong.append(f"pins {', '.join(extra)} are not on {shown(symbol, root)}")
    if lacking:
        wrong.append(f"{shown(symbol, root)} pins {', '.join(lacking)} are not defined")
    layout = folder / f"{name}.mag"
    try:
        x1, _, x2, _ = template.mag_box(layout)
    except (OSError, ValueError) as error:
        raise DefinitionError(f"{shown(layout, root)}: cannot be read ({error})") from None
    site = template.read()["GRIMS_SITE_W"]
    width = x2 - x1
    if abs(width - cell["sites"] * site) > 1e-6:
        wrong.append(f"sites {cell['sites']}, but {shown(layout, root)} is {width:g} um wide ({width / site:g} sites)")
    if wrong:
        raise DefinitionError(f"{shown(definition_path(name, root), root)}: " + "; ".join(wrong))
    return cell


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", type=Path, default=ROOT, help="project root (default: this checkout)")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("list", help="print the library's cells, each with a definition that loads")
    checking = commands.add_parser("check", help="check definitions against their symbols and layouts")
    checking.add_argument("cells", nargs="*", help="cells (default: the library's)")
    args = parser.parse_args(argv)
    try:
        if args.command == "list":
            names = library_cells(args.root)
            for name in names:
                definition(name, args.root)
            print(" ".join(names))
            return 0
        for name in args.cells or library_cells(args.root):
            check(name, args.root)
            print(f"{name}: definition agrees with its symbol and layout")
    except DefinitionError as error:
        print(f"grims.celldef: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
