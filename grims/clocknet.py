"""Clock-supply rewrite of a cell netlist."""

import dataclasses
import re

from .netlist import text_statements

# Transistor models of the kit: nfet_01v8, special_nfet_01v8, pfet_01v8_hvt, ...
MOS = re.compile(r"sky130_fd_pr__\w*?([np])fet\w*", re.I)
TWO_NODE = "RCL"  # element letters with two nodes and a value, kept through flattening


class ClockNetError(ValueError):
    """A netlist the rewrite cannot judge, or one with no inverter on its clock."""


@dataclasses.dataclass(frozen=True)
class Inverter:
    input: str  # the clock net on the gates
    output: str  # the shared terminal: a clock net from here on
    nfets: tuple  # instance names, fingers in file order
    pfets: tuple


@dataclasses.dataclass(frozen=True)
class Rewrite:
    text: str  # the rewritten subckt
    inverters: tuple  # Inverter, in the order found (breadth first from the clock port)
    name: str  # the rewritten subckt's name
    ports: tuple  # its ports: the original ones, then the new supply


@dataclasses.dataclass
class Subckt:
    name: str
    ports: list
    body: list  # statements (token lists), continuation lines joined


def statements(text):
    """Token lists of the SPICE statements of text (grims.netlist.text_statements)."""
    try:
        return [statement.split() for _, statement in text_statements(text, required=False)]
    except ValueError as error:
        raise ClockNetError(str(error)) from None


def subckts(text):
    """{name (lower case): Subckt} of every .subckt in text."""
    every, current = {}, None
    for words in statements(text):
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ClockNetError(f".subckt {words[1] if len(words) > 1 else ''} inside .subckt {current.name}")
            if len(words) < 2:
                raise ClockNetError(".subckt with no name")
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    raise ClockNetError(f".subckt {words[1]}: parameters are not supported")
                ports.append(word)
            current = Subckt(words[1], ports, [])
        elif keyword == ".ends":
            if current is None:
                raise ClockNetError(".ends with no .subckt")
            every[current.name.lower()] = current
            current = None
        elif current is not None:
            current.body.append(words)
    if current is not None:
        raise ClockNetError(f".subckt {current.name} has no .ends")
    if not every:
        raise ClockNetError("no .subckt in the netlist")
    return every


def is_mos(words):
    """'n' or 'p' for a transistor statement (X or M, 4 nodes then a kit fet model), else None."""
    if words[0][0].upper() in "XM" and len(words) >= 6 and (match := MOS.fullmatch(words[5])):
        return match[1].lower()
    return None


def instance_of(words, every):
    """The Subckt that an X statement instantiates, if the text defines it."""
    if words[0][0].upper() != "X":
        return None
    positional = [word for word in words[1:] if "=" not in word]
    return every.get(positional[-1].lower()) if positional else None


def flat(every, top):
    """The statements of subckt top with every defined subckt instance expanded, nets renamed."""
    out = []

    def expand(cell, nets, prefix, depth):
        if depth > 50:
            raise ClockNetError(f"subckt {cell.name} instantiates itself")
        for words in cell.body:
            letter = words[0][0].upper()
            name = prefix + words[0]
            if words[0].startswith("."):
                if prefix:
                    raise ClockNetError(f"{words[0]} inside the instantiated subckt {cell.name}")
                continue
            if is_mos(words):
                out.append([name if not prefix else letter + name.replace(".", "_")] +
                           [nets(net) for net in words[1:5]] + words[5:])
            elif child := instance_of(words, every):
                positional = [word for word in words[1:] if "=" not in word]
                if any("=" in word for word in words[1:]):
                    raise ClockNetError(f"{words[0]}: instance parameters are not supported")
                wires = positional[:-1]
                if len(wires) != len(child.ports):
                    raise ClockNetError(f"{words[0]}: {len(wires)} nets for the {len(child.ports)} ports of {child.name}")
                mapping = {port.lower(): nets(wire) for port, wire in zip(child.ports, wires)}
                inner = prefix + words[0] + "."
                expand(child, lambda net, m=mapping, p=inner: m.get(net.lower(), p + net), inner, depth + 1)
            elif letter == "X":
                raise ClockNetError(f"{words[0]}: subckt {words[-1]} is neither a kit transistor nor defined here")
            elif letter in TWO_NODE and len(words) >= 4:
                out.append([name if not prefix else letter + name.replace(".", "_")] + [nets(net) for net in words[1:3]] + words[3:])
            else:
                raise ClockNetError(f"{words[0]}: an element the rewrite cannot read")

    expand(top, lambda net: net, "", 0)
    return out


def find_inverters(devices, clock, power, ground):
    """Clock inverters among device statements (flat), breadth first from the clock net."""
    same = str.lower
    rails = {same(power), same(ground)}
    inverters, seen, queue = [], {same(clock)}, [clock]
    while queue:
        gate = queue.pop(0)
        sides = {"n": {}, "p": {}}  # kind: {output: [instance]}
        for words in devices:
            kind = is_mos(words)
            if kind is None or same(words[2]) != same(gate):
                continue
            rail = same(ground if kind == "n" else power)
            drain, source = words[1], words[3]
            for end, other in ((source, drain), (drain, source)):
                if same(end) == rail and same(other) not in rails:
                    sides[kind].setdefault(other, []).append(words[0])
                    break
        for output, nfets in sides["n"].items():
            pfets = next((found for net, found in sides["p"].items() if same(net) == same(output)), None)
            if pfets:
                inverters.append(Inverter(gate, output, tuple(nfets), tuple(pfets)))
                if same(output) not in seen:
                    seen.add(same(output))
                    queue.append(output)
    return inverters


def clock_nets(inverters, clock):
    """The clock port and every clock inverter's output, in the order found."""
    return [clock] + [inverter.output for inverter in inverters]


def clock_gates(text, clock="CLK", power="VPWR", ground="VGND", top=None):
    """(Subckt, inverters, clock nets, transistor statements gated by a clock net) of the subckt,
    clock nets by topology."""
    every = subckts(text)
    cell = pick(every, top)
    devices = flat(every, cell)
    inverters = find_inverters(devices, clock, power, ground)
    nets = clock_nets(inverters, clock)
    wanted = {net.lower() for net in nets}
    return cell, inverters, nets, [words for words in devices if is_mos(words) and words[2].lower() in wanted]


def gate_counts(text, clock="CLK", power="VPWR", ground="VGND", top=None):
    """{clock net: number of transistor gates on it} of the subckt, clock nets by topology."""
    _, _, nets, gated = clock_gates(text, clock, power, ground, top)
    return {net: sum(1 for words in gated if words[2].lower() == net.lower()) for net in nets}


def pick(every, top):
    if top is not None:
        if top.lower() not in every:
            raise ClockNetError(f"no .subckt {top} in the netlist")
        return every[top.lower()]
    used = {cell.lower() for sub in every.values() for words in sub.body if (cell := getattr(instance_of(words, every), "name", None))}
    tops = [sub for key, sub in every.items() if key not in used]
    if len(tops) != 1:
        raise ClockNetError(f"name the top subckt: {', '.join(sub.name for sub in tops) or 'none'} could be it")
    return tops[0]


def rewrite(text, clock="CLK", power="VPWR", supply="VCLK", ground="VGND", top=None, name=None):
    """The subckt with every clock inverter's pfet power terminal on the new port supply.

    Raises ClockNetError when the clock, power or ground net is not a port, when supply already
    names a net, or when no inverter is on the clock."""
    every = subckts(text)
    cell = pick(every, top)
    ports = [port.lower() for port in cell.ports]
    for role, net in (("clock", clock), ("power", power), ("ground", ground)):
        if net.lower() not in ports:
            raise ClockNetError(f"subckt {cell.name}: the {role} net {net} is not a port")
    devices = flat(every, cell)
    if any(supply.lower() == net.lower() for words in devices for net in words[1:5] if is_mos(words)) \
            or supply.lower() in ports:
        raise ClockNetError(f"subckt {cell.name}: {supply} already names a net")
    inverters = find_inverters(devices, clock, power, ground)
    if not inverters:
        raise ClockNetError(f"subckt {cell.name}: no CMOS inverter has its input on {clock}")
    moved = {pfet for inverter in inverters for pfet in inverter.pfets}
    name = name or f"{cell.name}_{supply.lower()}"
    lines = [f"* {cell.name} with the pfets of its {len(inverters)} clock inverter(s) on {supply} "
             f"(grims.clocknet): " + ", ".join(f"{i.input}->{i.output}" for i in inverters),
             f".subckt {name} {' '.join(cell.ports)} {supply}"]
    for words in devices:
        if words[0] in moved:
            words = list(words)
            at = next(k for k in (3, 1) if words[k].lower() == power.lower())  # the power terminal
            words[at] = supply
        lines.append(" ".join(words))
    lines.append(f".ends {name}")
    return Rewrite("\n".join(lines) + "\n", tuple(inverters), name, tuple(cell.ports) + (supply,))
