"""Combinational cell decks."""

import dataclasses
import math
import os

import numpy as np

from ..netlist import spice_statements
from . import cells as cell_data
from . import spice
from .waveform import lead, ramp, scaled_edge

SETTLE_OFFSET = 0.1e-9  # s, from the DC operating point (settled) to the first input edge
SETTLE_TAUS = 10  # time constants of the output after the input ramp, in each window
SETTLED_TAUS = 5  # time constants, from the measured slew, that must follow the last crossing
# Keep two time steps per smallest input slew, because the energy follows the largest step. Against a
# 1 ps step on grims12t_inv_1 at tt, two keep rise_energy within 1 % and delays within 0.15 %.
STEPS_PER_SLEW = 2
LN4 = math.log(4)  # a 20-80 % slew of an RC edge over its time constant
EDGES = ("fall", "rise")  # output edge names, by level after the edge


@dataclasses.dataclass(frozen=True)
class Point:
    """One copy: arc a, slew index i, load index j."""

    arc: int
    i: int
    j: int
    slew: float  # s
    load: float  # F
    lead: float  # s
    window: float  # s

    @property
    def suffix(self):
        return f"a{self.arc}_{self.i}_{self.j}"


@dataclasses.dataclass
class Plan:
    """What the deck measures and where: enough to read the log back."""

    cell: dict
    corner: object
    tag: str  # measure names start with it; unique per cell in a session
    points: list
    middles: tuple  # (c1, c2), s
    stop: float
    step: float
    devices: bool

    def window(self, point, edge):
        """(start, end) in s of the copy's first (edge 0) or second (edge 1) input edge."""
        start = self.middles[edge] - point.lead
        return start, start + point.window

    def output_edge(self, arc, edge):
        """1 if the output rises on input edge 0 (input rising) or 1 (input falling)."""
        sense = self.cell["arcs"][arc]["timing_sense"]
        if sense not in ("positive_unate", "negative_unate"):
            raise ValueError(f"{self.cell['name']}: timing_sense {sense} is not characterised")
        rising_input = edge == 0
        return int(rising_input == (sense == "positive_unate"))

    def name(self, kind, point, edge):
        """A measure's name: kind d (delay), s (slew), i (mean supply current), q (input charge to the
        50 % crossing), w (input charge over the whole window)."""
        return f"{self.tag}_{kind}{EDGES[self.output_edge(point.arc, edge)]}_{point.suffix}"

    def leakage_name(self, state):
        return f"{self.tag}_leak{state}"


def has_devices(path):
    return any(statement[0].upper() in "XM" for _, statement in spice_statements(path))


def plan(cell, corner, points, tag):
    """The Plan of a cell at a corner, with the waveform points."""
    path = cell_data.netlist(cell)
    found, arcs = [], cell["arcs"]
    inputs = {pin for pin, data in cell["pins"].items() if data["direction"] == "input"}
    for arc in arcs:
        if set(arc["side"]) | {arc["related_pin"]} != inputs:
            raise ValueError(f"{cell['name']}: arc {arc['related_pin']} -> {arc['pin']} must hold every other input in side")
    if arcs:
        slews = np.array(cell["index_slew_ns"], float) * 1e-9
        loads = np.array(cell["index_load_pf"], float) * 1e-12
        for a, i, j in np.ndindex(len(arcs), len(slews), len(loads)):
            slew, load = float(slews[i]), float(loads[j])
            tau = cell["drive_ohms"] * (load + cell["own_load_pf"] * 1e-12)
            found.append(Point(a, i, j, slew, load, lead(points, slew), ramp(points, slew) + SETTLE_TAUS * tau))
    if found:
        first = SETTLE_OFFSET + max(point.lead for point in found)
        second = first + max(point.window for point in found)
        stop = second + max(point.window - point.lead for point in found)
        step = min(cell["index_slew_ns"]) * 1e-9 / STEPS_PER_SLEW
    else:
        first = second = stop = step = 0.0
    return Plan(cell, corner, tag, found, (first, second), stop, step, has_devices(path))


def pwl(points, point, middles, vdd):
    """The related input's PWL pairs: 0 V, a rising edge about c1, a falling edge about c2."""
    pairs = [(0.0, 0.0)]
    for edge, middle in zip((1, 0), middles):
        times, shares = scaled_edge(points, point.slew, edge)
        volts = vdd * (shares if edge else 1 - shares)
        pairs += list(zip(times + middle, volts))
    if any(b[0] <= a[0] for a, b in zip(pairs, pairs[1:])):
        raise ValueError(f"the input edges of copy {point.suffix} overlap")
    return " ".join(f"{time:.12g} {volts:.9g}" for time, volts in pairs)


def instance(cell, ports, name, wires):
    return f"x{name} {' '.join(wires[port] for port in ports)} {cell_data.subckt(cell)}"


def text(the_plan, points, folder):
    """The deck (no analysis: the session's control script runs op and tran)."""
    cell, corner, vdd = the_plan.cell, the_plan.corner, the_plan.corner.vdd
    path = cell_data.netlist(cell)
    ports = cell_data.ports(cell, path)
    outputs = [pin for pin, data in cell["pins"].items() if data["direction"] == "output"]
    grounds = dict.fromkeys(cell_data.GROUND, "0")
    lines = [f"* grims.char: {cell['name']} at {corner.name}, {len(the_plan.points)} table copies, "
             f"{len(cell['leakage'])} leakage copies"]
    if the_plan.devices:
        lines.append(spice.models(corner.process))
    lines += [f'.include "{os.path.relpath(path, folder)}"', f".temp {corner.temp:g}", spice.OPTIONS]
    smallest_load = min(cell.get("index_load_pf", [0.0005])) * 1e-12
    for point in the_plan.points:
        arc = cell["arcs"][point.arc]
        supply, related, output = f"p_{point.suffix}", f"in_{point.suffix}", f"out_{point.suffix}"
        wires = {**grounds, **dict.fromkeys(cell_data.POWER, supply)}
        wires |= {pin: (supply if level else "0") for pin, level in arc["side"].items()}
        wires |= {pin: f"o{pin.lower()}_{point.suffix}" for pin in outputs} | {arc["related_pin"]: related, arc["pin"]: output}
        lines += [f"* {arc['related_pin']} -> {arc['pin']}, slew {point.slew * 1e9:g} ns, load {point.load * 1e12:g} pF",
                  f"vdd_{point.suffix} {supply} 0 {vdd:g}",
                  f"vin_{point.suffix} {related} 0 pwl({pwl(points, point, the_plan.middles, vdd)})",
                  instance(cell, ports, point.suffix, wires),
                  f"cload_{point.suffix} {output} 0 {point.load:.9g}"]
        lines += [f"cother_{pin.lower()}_{point.suffix} {wires[pin]} 0 {smallest_load:.9g}" for pin in outputs if pin != arc["pin"]]
        for edge in (0, 1):
            start, end = the_plan.window(point, edge)
            at = f"TD={start:.12g} CROSS=1"
            lines += [f".meas tran {the_plan.name('d', point, edge)} TRIG v({related}) VAL={vdd / 2:.9g} {at} "
                      f"TARG v({output}) VAL={vdd / 2:.9g} {at}",
                      f".meas tran {the_plan.name('s', point, edge)} TRIG v({output}) VAL={0.2 * vdd:.9g} {at} "
                      f"TARG v({output}) VAL={0.8 * vdd:.9g} {at}",
                      f".meas tran {the_plan.name('i', point, edge)} AVG i(vdd_{point.suffix}) FROM={start:.12g} TO={end:.12g}"]
            if (point.i, point.j) == tuple(cell["capacitance_point"]) and first_arc(cell, arc["related_pin"]) == point.arc:
                # Measure input charge to 50 % and whole
                lines.append(f".meas tran {the_plan.name('q', point, edge)} INTEG i(vin_{point.suffix}) "
                             f"FROM={start:.12g} TO={the_plan.middles[edge]:.12g}")
                lines.append(f".meas tran {the_plan.name('w', point, edge)} INTEG i(vin_{point.suffix}) "
                             f"FROM={start:.12g} TO={end:.12g}")
    for state, (when, levels) in enumerate(cell["leakage"]):
        supply = f"lp{state}"
        wires = {**grounds, **dict.fromkeys(cell_data.POWER, supply)}
        wires |= {pin: (supply if levels[pin] else "0") for pin, data in cell["pins"].items() if data["direction"] == "input"}
        wires |= {pin: f"lo{pin.lower()}{state}" for pin in outputs}
        lines += [f"* leakage when {when or 'always'}", f"vlk{state} {supply} 0 {vdd:g}", instance(cell, ports, f"lk{state}", wires)]
        lines += [f"clk{pin.lower()}{state} {wires[pin]} 0 {smallest_load:.9g}" for pin in outputs]
    return "\n".join(lines + [".end"]) + "\n"


def first_arc(cell, pin):
    return next(at for at, arc in enumerate(cell["arcs"]) if arc["related_pin"] == pin)


def control(the_plan, deck_name):
    """The control lines that run one cell: load, DC leakage, transient, unload."""
    vdd = the_plan.corner.vdd
    lines = [f"source {deck_name}", "op"]
    for state in range(len(the_plan.cell["leakage"])):
        lines += [f"let {the_plan.leakage_name(state)} = {-vdd:g} * i(vlk{state})", f"print {the_plan.leakage_name(state)}"]
    if the_plan.points:
        lines.append(f"tran {the_plan.step:.6g} {the_plan.stop:.12g} 0 {the_plan.step:.6g}")
    return lines + ["destroy all", "remcirc"]
