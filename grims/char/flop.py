"""Flip-flop trials and constraint searches."""

import dataclasses
import functools
import itertools
import math
import os
import re

from liberty.boolean_functions import parse_boolean_function

from . import cells as cell_data
from . import bisect, shown, spice
from .deck import LN4, SETTLE_OFFSET, SETTLE_TAUS, SETTLED_TAUS, has_devices
from .measure import MeasureError, latest, signed_slew, within
from .waveform import lead, ramp, scaled_edge

PREAMBLE_SLEW = 0.05e-9  # s, 20-80 %: the edges that set a trial up
PUSH_OUT = 1.1  # a constraint point passes while CLK -> Q is at most 110 % of its nominal
SETTLED_SHARE = 0.1  # at a search's end, Q lies within 10 % of the swing of its rail
# Wait milliseconds before reading leakage. A floating node in a clocked stack, kicked past a rail by
# the last edge, settles through junction leakage over microseconds to milliseconds, and a short run
# reads it off. grims12t_sdff_1 at ss with CLK high and Q low took 1.5 ms to settle within 0.1 %.
LEAK_WAIT = 2e-3  # s after a leakage trial's last edge and clock_to_q, before the first span
LEAK_SPAN = 0.25e-3  # s, each of the two spans
LEAK_AGREE = 0.02  # the spans' mean currents agree within 2 % (settled), or within LEAK_FLOOR
LEAK_FLOOR = 1e-14  # A
# Largest time steps (s). Against 5 ps on the keeper candidate at tt, these keep delays within 0.6 %,
# energies and searched constraints within 1 %.
CLOCK_TO_Q_STEP = 20e-12
LEAK_STEP = 0.1e-3
SEARCH_STEP = 50e-12
SEARCH_TOLERANCES = {"reltol": "1e-3", "chgtol": "1e-16", "trtol": "7"}  # references and searches only
TAIL = 50e-12  # s, each trial runs this far past its last window, where its last measures read
# A capture that must leave Q where it was has no edge to push out. Q then passes while it stays within
# 10 % of the swing of its old rail for one clock cycle, twice clock_to_q_ns, from the clock edge's start.
HELD_SHARE = 0.1
CYCLE_BOUNDS = 2


@dataclasses.dataclass(frozen=True)
class Edge:
    pin: str
    middle: float  # s, the 50 % crossing
    slew: float  # s, 20-80 %
    rising: bool

    def start(self, points):
        return self.middle - lead(points, self.slew)

    def end(self, points):
        return self.start(points) + ramp(points, self.slew)


@dataclasses.dataclass
class Trial:
    kind: str  # clock_to_q, leakage, capacitance, reference or search
    name: str  # measure names start with it
    about: str
    start: dict  # {pin: 0 or 1} at t = 0
    edges: list  # Edges of the fixed sources
    load: float  # F
    stop: float  # s
    step: float  # s, the largest time step
    windows: dict = dataclasses.field(default_factory=dict)  # what: (start, end) in s
    point: tuple = ()  # (i, j) of a clock-to-Q trial
    state: dict = None  # the levels (and Q) of a leakage trial
    key: tuple = ()  # a reference's capture


@dataclasses.dataclass
class Search:
    name: str
    about: str
    kind: str  # setup, hold, high, low (grims.char.bisect)
    table: tuple  # (pin, timing_type, rise_constraint | fall_constraint)
    point: tuple  # (i, j) on the constraint index (j = 0 for pulse widths)
    trial: Trial  # the fixed part
    moving: Edge  # at the anchor (value 0)
    source: str  # "up" or "down"
    window: tuple  # (fail end, pass end), s
    reference: str  # the reference trial's name
    anchor: float  # s, the clock edge's 50 % crossing
    level: int  # Q's new level
    clock_slew: float  # s, the clock edge's at the anchor
    wait: float  # s, from the later of the clock's and the moved edge's ends to Q's last check
    side: tuple  # the other inputs' levels, sorted (pulse widths: D's level)
    rule: str = "push_out"  # or "no_edge": the right capture leaves Q at its old level
    guess: bisect.Guess = None  # the prediction from searches before it; None for a full bisection


@dataclasses.dataclass
class Plan:
    cell: dict
    corner: object
    tag: str
    points: list  # the waveform
    devices: bool
    clock_to_q: list
    leakage: list
    capacitance: Trial
    references: dict  # name: Trial
    searches: list

    @property
    def trials(self):
        return [*self.clock_to_q, *self.leakage, self.capacitance, *self.references.values()]


def is_flop(cell):
    return "flop" in cell


def inputs(cell):
    return [pin for pin, data in cell["pins"].items() if data["direction"] == "input"]


@functools.cache
def truth_table(expression):
    """(names, {levels: 0 or 1}) of a Liberty expression, names sorted."""
    parsed = parse_boolean_function(expression)
    names = sorted(str(symbol) for symbol in parsed.free_symbols)
    symbols = {str(symbol): symbol for symbol in parsed.free_symbols}
    return names, {levels: int(bool(parsed.subs({symbols[name]: bool(level) for name, level in zip(names, levels)})))
                   for levels in itertools.product((0, 1), repeat=len(names))}


def next_state(cell, levels):
    """Q after a rising clock edge from the cell's next_state expression. levels holds the inputs and,
    where the expression reads it, the stored output; without it the result must not depend on it."""
    flop = cell["flop"]
    names, table = truth_table(flop["next_state"])
    output = flop["output"]
    if output in names and output not in levels:
        found = {next_state(cell, {**levels, output: stored}) for stored in (0, 1)}
        if len(found) != 1:
            raise ValueError(f"{cell['name']}: with {side_text(levels)} the next state depends on the stored {output}")
        return found.pop()
    missing = [name for name in names if name not in levels]
    if missing:
        raise ValueError(f"{cell['name']}: no level for {', '.join(missing)} in {flop['next_state']!r}")
    return table[tuple(levels[name] for name in names)]


def enable_pins(cell):
    """The enable pin, as a list of none or one."""
    return [cell["flop"]["enable"]] if "enable" in cell["flop"] else []


def quiet_levels(cell):
    """The inputs other than clock and data in the clock-to-Q trials: scan off, enable on."""
    flop = cell["flop"]
    return {flop["scan_enable"]: 0, flop["scan_in"]: 0, **dict.fromkeys(enable_pins(cell), 1)}


def loading(cell, levels, stored):
    """Input levels at a preamble's clock edge that store `stored` whatever Q held: `levels` where they
    do, else the fewest pins changed, tried in input order."""
    clock = cell["flop"]["clocked_on"]
    pins = [pin for pin in inputs(cell) if pin != clock]
    for count in range(len(pins) + 1):
        for changed in itertools.combinations(pins, count):
            tried = {**levels, **{pin: 1 - levels[pin] for pin in changed}}
            if all(next_state(cell, {**tried, cell["flop"]["output"]: held}) == stored for held in (0, 1)):
                return tried
    raise ValueError(f"{cell['name']}: no input levels store {stored}")


def cycle(cell):
    """The clock cycle (s) over which a no-edge search watches Q."""
    return CYCLE_BOUNDS * cell["clock_to_q_ns"] * 1e-9


class Schedule:
    """Edges one after another, each in its own window."""

    def __init__(self, points, at=SETTLE_OFFSET):
        self.points, self.at, self.edges, self.windows = points, at, [], {}

    def add(self, pin, rising, slew, window, what=None):
        edge = Edge(pin, self.at + lead(self.points, slew), slew, rising)
        self.edges.append(edge)
        if what:
            self.windows[what] = (self.at, self.at + window)
        self.at += window
        return edge


def windows(cell, points, load):
    """(window of an edge that switches Q, window of one that does not) at a slew, as functions."""
    bound = cell["clock_to_q_ns"] * 1e-9
    tau = cell["drive_ohms"] * (load + cell["own_load_pf"] * 1e-12)
    return (lambda slew: ramp(points, slew) + bound + SETTLE_TAUS * tau), (lambda slew: ramp(points, slew) + bound)


def plan(cell, corner, points, tag):
    path = cell_data.netlist(cell)
    flop, clock = cell["flop"], cell["flop"]["clocked_on"]
    data = flop["data"]
    if set(inputs(cell)) != {clock, data, flop["scan_in"], flop["scan_enable"], *enable_pins(cell)}:
        raise ValueError(f"{cell['name']}: inputs {inputs(cell)} are not the flop's clock, data, scan in, scan enable "
                         f"and enable")
    slews = [value * 1e-9 for value in cell["index_slew_ns"]]
    loads = [value * 1e-12 for value in cell["index_load_pf"]]
    quiet = {pin: 0 for pin in inputs(cell)} | quiet_levels(cell)

    clock_to_q = []
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            switching, idle = windows(cell, points, load)
            run = Schedule(points)
            run.add(clock, True, slew, switching(slew))  # Q takes 0, whatever the operating point held
            run.add(clock, False, slew, idle(slew))
            run.add(data, True, slew, idle(slew), "d_rise")
            run.add(clock, True, slew, switching(slew), "q_rise")
            run.add(clock, False, slew, idle(slew), "idle_fall")
            run.add(data, False, slew, idle(slew), "d_fall")
            run.add(clock, True, slew, switching(slew), "q_fall")
            run.add(clock, False, slew, idle(slew), "clock_fall")
            run.add(clock, True, slew, idle(slew), "idle_rise")
            clock_to_q.append(Trial("clock_to_q", f"{tag}k{i}{j}", f"{clock} -> Q, slew {slew * 1e9:g} ns, load {load * 1e12:g} pF",
                                    dict(quiet), run.edges, load, run.at + TAIL, CLOCK_TO_Q_STEP, run.windows, (i, j)))

    light = loads[0]
    switching, idle = windows(cell, points, light)
    leakage = []
    for n, (when, levels) in enumerate(cell["leakage"]):
        run = Schedule(points)
        start = {clock: 0, data: levels["Q"], flop["scan_enable"]: 0, flop["scan_in"]: levels[flop["scan_in"]],
                 **dict.fromkeys(enable_pins(cell), 1)}
        run.add(clock, True, PREAMBLE_SLEW, switching(PREAMBLE_SLEW))
        if not levels[clock]:
            run.add(clock, False, PREAMBLE_SLEW, idle(PREAMBLE_SLEW))
        now = {**start, clock: levels[clock]}
        for pin in (data, flop["scan_enable"], flop["scan_in"], *enable_pins(cell)):
            if now[pin] != levels[pin]:
                run.add(pin, bool(levels[pin]), PREAMBLE_SLEW, idle(PREAMBLE_SLEW))
        first = run.at + LEAK_WAIT
        spans = {"a": (first, first + LEAK_SPAN), "b": (first + LEAK_SPAN, first + 2 * LEAK_SPAN)}
        leakage.append(Trial("leakage", f"{tag}l{n}", f"leakage when {when}", start, run.edges, light, spans["b"][1] + TAIL,
                             LEAK_STEP, spans, state=dict(levels)))

    i, _ = cell["capacitance_point"]
    slew = slews[i]
    run = Schedule(points)
    start = {clock: 0, data: 0, flop["scan_enable"]: 1, flop["scan_in"]: 0, **dict.fromkeys(enable_pins(cell), 1)}
    run.add(flop["scan_in"], True, slew, idle(slew), "si_rise")
    run.add(flop["scan_in"], False, slew, idle(slew), "si_fall")
    run.add(flop["scan_in"], True, slew, idle(slew))
    run.add(flop["scan_enable"], False, slew, idle(slew), "se_fall")
    run.add(flop["scan_enable"], True, slew, idle(slew), "se_rise")
    # Switch the enable's mux: store SI's 1, then take D's 0 with the enable high and Q with it low
    for enable in enable_pins(cell):
        run.add(clock, True, PREAMBLE_SLEW, switching(PREAMBLE_SLEW))
        run.add(clock, False, PREAMBLE_SLEW, idle(PREAMBLE_SLEW))
        run.add(flop["scan_enable"], False, PREAMBLE_SLEW, idle(PREAMBLE_SLEW))
        run.add(enable, False, slew, idle(slew), "de_fall")
        run.add(enable, True, slew, idle(slew), "de_rise")
    measured = [flop["scan_in"], flop["scan_enable"], *enable_pins(cell)]
    measured = f"{', '.join(measured[:-1])} and {measured[-1]}"
    capacitance = Trial("capacitance", f"{tag}cap", f"input capacitance of {measured}, slew {slew * 1e9:g} ns",
                        start, run.edges, light, run.at + TAIL, CLOCK_TO_Q_STEP, run.windows)

    references, searches = {}, []
    for search in constraint_searches(cell, points, tag, light):
        trial = search.pop("reference")
        if trial is None:
            searches.append(Search(**search, reference=no_reference(tag)))
            continue
        name = references.setdefault(trial.key, dataclasses.replace(trial, name=f"{tag}r{len(references)}")).name
        searches.append(Search(**search, reference=name))
    searches = predict(searches)
    return Plan(cell, corner, tag, points, has_devices(path), clock_to_q, leakage, capacitance,
                {trial.name: trial for trial in references.values()}, searches)


def constraint_searches(cell, points, tag, light):
    """The searches' fields (each with its reference Trial, to be shared): setup and hold of D, SI, SE
    and an enable for each edge, then the clock's high and low pulse widths."""
    flop, clock = cell["flop"], cell["flop"]["clocked_on"]
    data, scan_in, enable, output = flop["data"], flop["scan_in"], flop["scan_enable"], flop["output"]
    slews = [value * 1e-9 for value in cell["constraint_slew_ns"]]
    window = cell["constraint_window_ns"] * 1e-9
    bound = cell["clock_to_q_ns"] * 1e-9
    settle = SETTLE_TAUS * cell["drive_ohms"] * (light + cell["own_load_pf"] * 1e-12)
    quick = PREAMBLE_SLEW
    q_lead, q_trail = lead(points, quick), ramp(points, quick) - lead(points, quick)

    def trail(slew):
        return ramp(points, slew) - lead(points, slew)

    # Set side levels: each pin with the other input at either level, since a gate mux's
    # pull-up is stronger when both inputs are low
    enabled = dict.fromkeys(enable_pins(cell), 1)
    sides = [(data, {**enabled, enable: 0, scan_in: 0}), (data, {**enabled, enable: 0, scan_in: 1}),
             (scan_in, {**enabled, enable: 1, data: 0}), (scan_in, {**enabled, enable: 1, data: 1}),
             (enable, {**enabled, data: 0, scan_in: 1}), (enable, {**enabled, data: 1, scan_in: 0})]
    # Set the enable's sides: D at either level, Q stored at the other, and SI at either level, since
    # SI high leaves the AOI's pull-up one pfet where SI low gives it two in parallel
    for pin in enable_pins(cell):
        sides += [(pin, {enable: 0, scan_in: level, data: data_level, output: 1 - data_level})
                  for level in (0, 1) for data_level in (0, 1)]
    sides = [(pin, side) for pin, side in sides if pin in constrained(cell)]
    found = []
    preamble_rise = SETTLE_OFFSET + q_lead
    preamble_fall = preamble_rise + q_trail + bound + settle + q_lead
    free = preamble_fall + q_trail  # the clock is low again, Q holds the stored level

    def preamble(levels, stored, sitting):
        """The start levels and the edges up to the capture window: the clock stores `stored`, then
        the inputs take `sitting`. Returns (start, edges, ready)."""
        start = loading(cell, levels, stored)
        edges = [Edge(clock, preamble_rise, quick, True), Edge(clock, preamble_fall, quick, False)]
        moved = [pin for pin in inputs(cell) if pin != clock and start[pin] != sitting[pin]]
        edges += [Edge(pin, free + q_lead, quick, bool(sitting[pin])) for pin in moved]
        return start, edges, free + q_lead + q_trail if moved else free

    for kind, timing in (("setup", "setup_rising"), ("hold", "hold_rising")):
        for pin, side in sides:
            for rising in (True, False):
                table = (pin, timing, "rise_constraint" if rising else "fall_constraint")
                for i, clock_slew in enumerate(slews):
                    for j, data_slew in enumerate(slews):
                        # Set levels before and at capture
                        new = int(rising)
                        levels = {key: level for key, level in side.items() if key != output}
                        before = {clock: 0, **levels, pin: 1 - new} if kind == "setup" else {clock: 0, **levels, pin: new}
                        captured = {**before, pin: new} if kind == "setup" else {**before, pin: 1 - new}
                        stored = side[output] if output in side else next_state(cell, before)
                        other, level = (next_state(cell, {**state, output: stored}) for state in (before, captured))
                        if other == level:
                            raise ValueError(f"{cell['name']}: {pin} does not matter with {side_text(side)}")
                        rule = "no_edge" if level == stored else "push_out"
                        start, edges, ready = preamble(before, stored, before if kind == "setup" else captured)
                        anchor = ready + max(window + lead(points, data_slew), lead(points, clock_slew))
                        edges.append(Edge(clock, anchor, clock_slew, True))
                        # Stop after the latest step
                        wait = bound + settle if rule == "push_out" else max(bound + settle, cycle(cell))
                        end = max(anchor + trail(clock_slew), anchor + window + trail(data_slew)) + wait
                        name = f"{tag}s{len(found)}"
                        trial = Trial("search", name, "", start, edges, light, end + TAIL, SEARCH_STEP)
                        outcome = f"Q held at {level}" if rule == "no_edge" else f"Q to {level}"
                        found.append({"name": name, "about": f"{timing} {table[2]} of {pin} ({side_text(side)}), "
                                      f"clock slew {clock_slew * 1e9:g} ns, {pin} slew {data_slew * 1e9:g} ns, {outcome}",
                                      "kind": kind, "table": table, "point": (i, j), "trial": trial,
                                      "moving": Edge(pin, anchor, data_slew, rising), "source": "up" if rising else "down",
                                      "window": (-window, window), "anchor": anchor, "level": level, "clock_slew": clock_slew,
                                      "wait": wait, "rule": rule, "side": tuple(sorted(side.items())),
                                      "reference": None if rule == "no_edge" else
                                      reference(cell, points, tag, before, stored, pin, clock_slew, light, preamble, bound)})
    for kind, table_edge in (("high", "rise_constraint"), ("low", "fall_constraint")) * (clock in constrained(cell)):
        for i, clock_slew in enumerate(slews):
            for level in (1, 0):
                before = {clock: 0, enable: 0, scan_in: 0, data: 1 - level, **enabled}
                if kind == "high":
                    edges = [Edge(clock, preamble_rise, quick, True), Edge(clock, preamble_fall, quick, False),
                             Edge(data, free + q_lead, quick, bool(level))]
                    anchor = free + q_lead + q_trail + bound + lead(points, clock_slew)
                    edges.append(Edge(clock, anchor, clock_slew, True))
                    moving = Edge(clock, anchor, clock_slew, False)
                    end = anchor + 2 * window + trail(clock_slew) + bound + settle
                else:
                    at = preamble_rise + q_trail + bound + settle + q_lead  # the clock is high, Q stored
                    edges = [Edge(clock, preamble_rise, quick, True), Edge(data, at, quick, bool(level))]
                    anchor = at + q_trail + 2 * window + lead(points, clock_slew)
                    edges.append(Edge(clock, anchor, clock_slew, True))  # from the down source's low back up
                    moving = Edge(clock, anchor, clock_slew, False)
                    end = anchor + trail(clock_slew) + bound + settle
                name = f"{tag}s{len(found)}"
                found.append({"name": name, "about": f"min_pulse_width {table_edge} ({kind} pulse), clock slew "
                              f"{clock_slew * 1e9:g} ns, Q to {level}", "kind": kind, "table": (clock, "min_pulse_width", table_edge),
                              "point": (i, 0), "trial": Trial("search", name, "", before, edges, light, end + TAIL, SEARCH_STEP),
                              "moving": moving, "source": "down", "window": (0.0, 2 * window), "anchor": anchor,
                              "level": level, "clock_slew": clock_slew, "wait": bound + settle, "side": ((data, level),),
                              "reference": reference(cell, points, tag, before, 1 - level, data, clock_slew, light, preamble,
                                                     bound)})
    return found


# First step outward (grid intervals) by the kind of prediction. Each is the one that took the
# fewest transients over grims12t_sdff_1's logged searches at tt and ss (doc/characteriser.md).
FIRST_STEPS = {"plane": 4, "twin": 8, "corner": 32, "line": 128}


def predict(searches):
    """The searches with their guesses, each from searches before it. A series is one table at one set
    of side levels; its twin is the latest earlier series of the same timing type and edge."""
    done, order, found = {}, [], []
    for search in searches:
        series = (search.table, search.side)
        if series not in done:
            order.append(series)
            done[series] = {}
        own = done[series]
        twins = [done[earlier] for earlier in order[:order.index(series)] if earlier[0][1:] == search.table[1:]]
        i, j = search.point
        before = (i, j - 1) if j else (i - 1, j) if i else None
        twin = twins[-1] if twins and all(at in twins[-1] for at in ((i, j), before) if at) else None
        if i and j:
            kind, terms = "plane", ((1, own[i - 1, j]), (1, own[i, j - 1]), (-1, own[i - 1, j - 1]))
        elif twin and before:
            kind, terms = "twin", ((1, twin[i, j]), (1, own[before]), (-1, twin[before]))
        elif twin:
            kind, terms = "corner", ((1, twin[i, j]),)
        elif before:
            kind, terms = "line", ((1, own[before]),)
        else:
            kind = None
        guess = bisect.Guess(terms, FIRST_STEPS[kind], kind) if kind else None
        found.append(dataclasses.replace(search, guess=guess))
        own[search.point] = search.name
    return found


def worse_table(values, size):
    """A size x size table in ns from each point's results in s: the worse (larger) over the side levels searched."""
    return [[max(values[i, j]) * 1e9 for j in range(size)] for i in range(size)]


def no_reference(tag):
    """The reference a no-edge search names: its delay is 0, so the push-out check time is the clock's
    crossing, which the no-edge verdict does not read."""
    return f"{tag}none"


def constrained(cell):
    """The pins whose constraints are searched: by default the data, scan, enable and clock pins (a cell
    may name fewer: tests)."""
    flop = cell["flop"]
    return cell.get("constrained", (flop["data"], flop["scan_in"], flop["scan_enable"], *enable_pins(cell), flop["clocked_on"]))


def side_text(levels):
    return ", ".join(f"{pin}={level}" for pin, level in levels.items())


def reference(cell, points, tag, before, stored, pin, clock_slew, light, preamble, bound):
    """The trial whose CLK -> Q is the nominal delay of a capture: the preamble stores `stored`, pin flips
    long before the clock (at the preamble slew), the clock rises at clock_slew."""
    clock, quick, output = cell["flop"]["clocked_on"], PREAMBLE_SLEW, cell["flop"]["output"]
    after = {**before, pin: 1 - before[pin]}
    start, edges, ready = preamble(before, stored, after)
    anchor = ready + bound + lead(points, clock_slew)
    edges.append(Edge(clock, anchor, clock_slew, True))
    switching, _ = windows(cell, points, light)
    window = (anchor - lead(points, clock_slew), anchor - lead(points, clock_slew) + switching(clock_slew))
    key = (tuple(sorted(before.items())), stored, pin, clock_slew)
    level = next_state(cell, {**after, output: stored})
    shown_levels = side_text(before) + (f", {output}={stored}" if output in truth_table(cell["flop"]["next_state"])[0] else "")
    return Trial("reference", f"{tag}r", f"nominal {clock} -> Q: {shown_levels}, then {pin}={after[pin]} long before {clock} "
                 f"rises at {clock_slew * 1e9:g} ns; Q to {level}", start, edges, light, window[1] + TAIL,
                 SEARCH_STEP, {"capture": window}, key=key)


# ---- the deck and the control script ----------------------------------------

def node(pin):
    return pin.lower()


def number(value):
    """A value for an alter vector: plain, never negative, since alter reads "t -v" as a difference."""
    if value < 0:
        raise ValueError(f"{value} in a PWL vector")
    return f"{value:.12g}"


def fixed_pwl(points, vdd, level, edges):
    """The fixed source's PWL pairs: its start level, then each edge as the scaled waveform."""
    pairs, now, last = [(0.0, level * vdd)], level, 0.0
    for edge in sorted(edges, key=lambda edge: edge.middle):
        times, shares = scaled_edge(points, edge.slew, 1)
        if edge.start(points) <= last:
            raise ValueError(f"edges of {edge.pin} overlap or start at 0 (at {edge.middle:.6g} s)")
        step = 1 if edge.rising else -1
        pairs += [(float(t + edge.middle), (now + step * float(share)) * vdd) for t, share in zip(times, shares)]
        now += step
        last = edge.end(points)
    return " ".join(f"{number(t)} {number(round(v, 12))}" for t, v in pairs)


def moving_base(points, vdd, slew):
    """The moving edge's PWL about its middle (times may be negative), 0 V to vdd, as compose values, and
    the mask that marks its times."""
    times, shares = scaled_edge(points, slew, 1)
    values, mask = ["0", "0"], ["0", "0"]
    for t, share in zip(times, shares):
        values += [f"({t:.12g})" if t < 0 else f"{t:.12g}", f"{share * vdd:.12g}"]
        mask += ["1", "0"]
    return " ".join(values), " ".join(mask)


def sources(cell):
    return [f"v{kind}_{node(pin)}" for pin in inputs(cell) for kind in ("f", "u", "d")]


def text(the_plan, folder):
    cell, corner = the_plan.cell, the_plan.corner
    path = cell_data.netlist(cell)
    ports = cell_data.ports(cell, path)
    wires = {**dict.fromkeys(cell_data.GROUND, "0"), **dict.fromkeys(cell_data.POWER, "vpwr")}
    wires |= {pin: node(pin) for pin in cell["pins"]}
    lines = [f"* grims.char: {cell['name']} at {corner.name}: one instance, {len(the_plan.trials)} trials and "
             f"{len(the_plan.searches)} searches on a grid of {bisect.GRID}, one transient after another"]
    if the_plan.devices:
        lines.append(spice.models(corner.process))
    lines += [f'.include "{os.path.relpath(path, folder)}"', f".temp {corner.temp:g}", spice.OPTIONS,
              f"vdd vpwr 0 {corner.vdd:g}", "* each input: fixed + up - down (grims/char/flop.py)"]
    for pin in inputs(cell):
        lines += [f"vf_{node(pin)} {node(pin)} {node(pin)}_u pwl(0 0)", f"vu_{node(pin)} {node(pin)}_u {node(pin)}_d pwl(0 0)",
                  f"vd_{node(pin)} 0 {node(pin)}_d pwl(0 0)"]
    output = cell["flop"]["output"]
    lines += [f"x0 {' '.join(wires[port] for port in ports)} {cell_data.subckt(cell)}",
              f"cload {node(output)} 0 {min(cell['index_load_pf']) * 1e-12:.9g}", ".end"]
    return "\n".join(lines) + "\n"


class Driver:
    """The alter lines that take the instance from one trial's sources to the next's."""

    def __init__(self, cell, points, vdd, load):
        self.cell, self.points, self.vdd = cell, points, vdd
        self.now = dict.fromkeys(sources(cell), "0 0") | {"cload": f"{load:.9g}"}

    def set(self, trial, moving=None):
        wanted = dict.fromkeys(sources(self.cell), "0 0") | {"cload": f"{trial.load:.9g}"}
        for pin in inputs(self.cell):
            wanted[f"vf_{node(pin)}"] = fixed_pwl(self.points, self.vdd, trial.start[pin],
                                                  [edge for edge in trial.edges if edge.pin == pin])
        lines = []
        for source, value in wanted.items():
            if source == moving:
                continue
            if self.now.get(source) != value:
                lines.append(f"alter cload = {value}" if source == "cload" else f"alter @{source}[pwl] = [ {value} ]")
                self.now[source] = value
        if moving:
            self.now[moving] = None  # the search leaves it at its last step
        return lines


def run_lines(trial):
    return [f"tran {trial.step:.6g} {trial.stop:.12g} 0 {trial.step:.6g}"]


def crossing(signal, value, start):
    return f"v({signal}) VAL={value:.9g} TD={start:.12g} CROSS=1"


def trial_measures(the_plan, trial):
    cell, vdd = the_plan.cell, the_plan.corner.vdd
    clock, data, output = cell["flop"]["clocked_on"], cell["flop"]["data"], node(cell["flop"]["output"])
    name, lines = trial.name, []
    if trial.kind == "clock_to_q":
        for word in ("rise", "fall"):
            start, end = trial.windows[f"q_{word}"]
            lines += [f"meas tran {name}_d{word} TRIG {crossing(node(clock), vdd / 2, start)} TARG {crossing(output, vdd / 2, start)}",
                      f"meas tran {name}_s{word} TRIG {crossing(output, 0.2 * vdd, start)} TARG {crossing(output, 0.8 * vdd, start)}"]
        for what in ("q_rise", "q_fall", "idle_rise", "idle_fall"):
            start, end = trial.windows[what]
            lines.append(f"meas tran {name}_i{what} AVG i(vdd) FROM={start:.12g} TO={end:.12g}")
        if trial.point == tuple(cell["capacitance_point"]):
            for what, pin in (("q_rise", clock), ("idle_fall", clock), ("q_fall", clock), ("clock_fall", clock),
                              ("idle_rise", clock), ("d_rise", data), ("d_fall", data)):
                lines += charge_measures(the_plan, trial, what, pin)
    elif trial.kind == "leakage":
        for span, (start, end) in trial.windows.items():
            lines.append(f"meas tran {name}_{span} AVG i(vdd) FROM={start:.12g} TO={end:.12g}")
        lines.append(f"meas tran {name}_q FIND v({output}) AT={trial.windows['b'][1]:.12g}")
    elif trial.kind == "capacitance":
        flop = cell["flop"]
        for what, pin, _ in capacitance_edges(cell):
            lines += charge_measures(the_plan, trial, what, pin)
    else:  # a reference
        start, end = trial.windows["capture"]
        lines += [f"meas tran {name}_nom TRIG {crossing(node(clock), vdd / 2, start)} TARG {crossing(output, vdd / 2, start)}",
                  f"let {name}_delay = {name}_nom",
                  f"meas tran {name}_end FIND v({output}) AT={end:.12g}"]
    return lines


def capacitance_edges(cell):
    """(window, pin, rising) of each edge whose charge the capacitance trial measures."""
    flop = cell["flop"]
    found = [("si_rise", flop["scan_in"], 1), ("si_fall", flop["scan_in"], 0),
             ("se_fall", flop["scan_enable"], 0), ("se_rise", flop["scan_enable"], 1)]
    for pin in enable_pins(cell):
        found += [("de_fall", pin, 0), ("de_rise", pin, 1)]
    return found


def charge_measures(the_plan, trial, what, pin):
    """Charge from the pin's source up to its 50 % crossing (q) and over the whole window (w)."""
    start, end = trial.windows[what]
    edge = next(edge for edge in trial.edges if edge.pin == pin and start <= edge.middle <= end)
    return [f"meas tran {trial.name}_q{what} INTEG i(vf_{node(pin)}) FROM={start:.12g} TO={edge.middle:.12g}",
            f"meas tran {trial.name}_w{what} INTEG i(vf_{node(pin)}) FROM={start:.12g} TO={end:.12g}"]


def search_lines(the_plan, search, driver):
    """One search on the window's grid (grims.char.bisect.walk): ngspice moves the edge, judges each
    step and echoes `@search NAME MIDDLE PASSED`; its bracket (grid indices NAME_lo and NAME_hi) lives
    in the const plot, where later searches read NAME_hi for their guesses. Each step stops `wait`
    after the later of the clock edge's and the moved edge's ends (an edge that would come later is
    not run)."""
    vdd, name, moving, points = the_plan.corner.vdd, search.name, search.moving, the_plan.points
    source = f"v{search.source[0]}_{node(moving.pin)}"
    values, mask = moving_base(points, vdd, moving.slew)
    fail_end, pass_end = search.window
    sign = bisect.SIGNS[search.kind]
    clock_end = search.anchor + ramp(points, search.clock_slew) - lead(points, search.clock_slew)
    moved_trail = ramp(points, moving.slew) - lead(points, moving.slew)
    steps = search.trial.step
    begin, middle, narrow = grid_lines(name, search.window, search.guess)
    lines = [f"* search {name}: {search.about}; fails at {fail_end * 1e9:g} ns, passes at {pass_end * 1e9:g} ns",
             *driver.set(search.trial, moving=source), "setplot const",
             f"compose {name}_base values {values}", f"compose {name}_mask values {mask}",
             *(f"let {name}_{what} = 0" for what in ("mid", "ok", "end", "at")),
             *begin,
             f"let {name}_pw = {name}_base",
             f"while {name}_hi - {name}_lo gt 1",
             *middle,
             f"  let {name}_pw = {name}_base + ({search.anchor:.12g} + ({sign}) * {name}_mid) * {name}_mask",
             f"  alter @{source}[pwl] = [ $&{name}_pw ]",
             # Place Q's checks. The first is kept after the clock's crossing, because a failed reference
             # leaves a delay of -1.
             f"  let {name}_end = {search.anchor:.12g} + ({sign}) * {name}_mid + {moved_trail:.12g}",
             f"  let {name}_end = {name}_end + ({name}_end lt {clock_end:.12g}) * ({clock_end:.12g} - {name}_end) + {search.wait:.12g}",
             f"  let {name}_at = {search.anchor:.12g} + {PUSH_OUT:g} * {search.reference}_delay",
             f"  let {name}_at = {name}_at + ({name}_at lt {search.anchor:.12g}) * ({search.anchor:.12g} - {name}_at)",
             f"  let {name}_at = {name}_at - ({name}_at gt {name}_end) * ({name}_at - {name}_end)",
             f"  let {name}_stop = {name}_end + {TAIL:.6g}",
             f"  tran {steps:.6g} $&{name}_stop 0 {steps:.6g}",
             *verdict_lines(the_plan, search),
             f"  echo @search {name} $&{name}_mid $&{name}_ok",
             *narrow,
             "  destroy all",
             "end",
             # Drop every vector of the search but its index. ngspice finds a vector by going through
             # the plot's list, so each one left in the const plot slows every later let.
             f"unlet {' '.join(f'{name}_{what}' for what in SCRATCH)}"]
    return lines


SCRATCH = ("base", "mask", "pw", "mid", "ok", "end", "at", "stop", "lo", "step", "gallop", "first", "down", "next", "k",
           "a", "x", "y", "v", "left")  # a search's vectors in the const plot, but NAME_hi


def grid_lines(name, window, guess):
    """The control lines of grims.char.bisect.walk: (before the loop, the step's middle NAME_mid from
    its grid index NAME_k, the bracket's update from the verdict NAME_ok). The loop runs while
    NAME_hi - NAME_lo gt 1."""
    fail_end, pass_end = window
    grid = bisect.GRID
    if guess:
        predicted = " ".join(f"{'+' if weight > 0 else '-'} {abs(weight)} * {source}_hi" for weight, source in guess.terms)
        start = [f"let {name}_k = 0 {predicted}",
                 f"let {name}_k = {name}_k + ({name}_k lt 1) * (1 - {name}_k) - ({name}_k gt {grid - 1}) * ({name}_k - {grid - 1})"]
    else:
        start = [f"let {name}_k = {grid // 2}"]
    begin = [*(f"let {name}_{what} = {value}" for what, value in (
                 ("lo", 0), ("hi", grid), ("step", guess.first if guess else 1), ("gallop", int(bool(guess))),
                 ("first", 1), ("down", 0), ("next", 0))),
             *start]
    # Halve down to the index as a plain bisection would, so that each middle is the same double as
    # that bisection's. The levels are written out, since each let costs a look-up through the plot.
    middle = [f"  let {name}_a = 0", f"  let {name}_x = {fail_end:.12g}", f"  let {name}_y = {pass_end:.12g}"]
    for level in range(1, bisect.STEPS + 1):
        half = grid >> level
        middle += [f"  let {name}_left = {name}_k lt ({name}_a + {half})",
                   f"  let {name}_v = ({name}_x + {name}_y) / 2",
                   f"  let {name}_y = {name}_left * {name}_v + (1 - {name}_left) * {name}_y",
                   f"  let {name}_x = {name}_left * {name}_x + (1 - {name}_left) * {name}_v",
                   f"  let {name}_a = {name}_a + (1 - {name}_left) * {half}"]
    middle.append(f"  let {name}_mid = {name}_x")
    # Step outward, doubling, while the verdict matches the guess's and the step stays inside the
    # bracket; else take the bracket's middle
    narrow = [f"  let {name}_hi = {name}_ok * {name}_k + (1 - {name}_ok) * {name}_hi",
              f"  let {name}_lo = {name}_ok * {name}_lo + (1 - {name}_ok) * {name}_k",
              f"  let {name}_down = {name}_first * {name}_ok + (1 - {name}_first) * {name}_down",
              f"  let {name}_first = 0",
              f"  let {name}_next = {name}_down * ({name}_hi - {name}_step) + (1 - {name}_down) * ({name}_lo + {name}_step)",
              f"  let {name}_gallop = {name}_gallop * ({name}_ok eq {name}_down) * ({name}_next gt {name}_lo) * ({name}_next lt {name}_hi)",
              f"  let {name}_step = 2 * {name}_step",
              f"  let {name}_k = {name}_gallop * {name}_next + (1 - {name}_gallop) * floor(({name}_lo + {name}_hi) / 2)"]
    return begin, middle, narrow


def verdict_lines(the_plan, search):
    """Judge one step: NAME_ok is 1 when Q has crossed half supply by the push-out time and lies
    within 10 % of its new rail at the step's end. A no-edge search judges by held_lines instead."""
    if search.rule == "no_edge":
        return held_lines(the_plan, search)
    vdd, name = the_plan.corner.vdd, search.name
    output = node(the_plan.cell["flop"]["output"])
    above = search.level == 1
    half, rail = vdd / 2, (1 - SETTLED_SHARE) * vdd if above else SETTLED_SHARE * vdd
    compare = "gt" if above else "lt"
    return [f"  meas tran {name}_qc FIND v({output}) AT=$&{name}_at",
            f"  meas tran {name}_qe FIND v({output}) AT=$&{name}_end",
            f"  let {name}_ok = ({name}_qc {compare} {half:.9g}) * ({name}_qe {compare} {rail:.9g})"]


def held_span(the_plan, search):
    """(start, end) in s over which a no-edge search watches Q: from the start of the clock edge to the
    end of one clock cycle after its crossing."""
    return search.anchor - lead(the_plan.points, search.clock_slew), search.anchor + cycle(the_plan.cell)


def held_lines(the_plan, search):
    """Judge one step of a no-edge search: NAME_ok is 1 when Q stays within 10 % of the swing of its old
    rail over the held span and still lies there at its end. The step echoes
    `@held NAME EXTREME END`, which the reader requires for every step."""
    vdd, name = the_plan.corner.vdd, search.name
    output = node(the_plan.cell["flop"]["output"])
    start, end = held_span(the_plan, search)
    high = search.level == 1
    extreme, compare = ("MIN", "gt") if high else ("MAX", "lt")
    limit = (1 - HELD_SHARE) * vdd if high else HELD_SHARE * vdd
    return [f"  meas tran {name}_qx {extreme} v({output}) FROM={start:.12g} TO={end:.12g}",
            f"  meas tran {name}_qh FIND v({output}) AT={end:.12g}",
            f"  let {name}_ok = ({name}_qx {compare} {limit:.9g}) * ({name}_qh {compare} {limit:.9g})",
            f"  echo @held {name} $&{name}_qx $&{name}_qh"]


def control(the_plan, deck_name):
    """The control lines that run the flop: load, every trial, every search, unload."""
    cell, vdd = the_plan.cell, the_plan.corner.vdd
    driver = Driver(cell, the_plan.points, vdd, min(cell["index_load_pf"]) * 1e-12)
    lines = [f"source {deck_name}", "setplot const"]
    for name in the_plan.references:  # a reference whose measure fails leaves -1 (its log names it)
        lines += [f"let {name}_nom = -1", f"let {name}_delay = -1"]
    if any(search.rule == "no_edge" for search in the_plan.searches):
        lines.append(f"let {no_reference(the_plan.tag)}_delay = 0")
    for trial in the_plan.trials:
        if trial.kind == "reference" and not any(line.startswith("option ") for line in lines):
            lines.append(tolerances(SEARCH_TOLERANCES))
        lines += [f"* {trial.name}: {trial.about}", *driver.set(trial), *run_lines(trial), *trial_measures(the_plan, trial),
                  "destroy all"]
    for search in the_plan.searches:
        lines += search_lines(the_plan, search, driver)
    return lines + [tolerances(DECK_TOLERANCES), "remcirc"]


def option_values(text):
    return dict(re.findall(r"(\w+)=(\S+)", text))


DECK_TOLERANCES = {key: value for key, value in option_values(spice.OPTIONS).items() if key in SEARCH_TOLERANCES}


def tolerances(values):
    return "option " + " ".join(f"{key}={value}" for key, value in values.items())


# ---- reading the log --------------------------------------------------------

def echoed(text, tag, what):
    """{search name: [(a, b)]} from the `TAG NAME A B` lines of a log, A and B finite numbers."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [tag]:
            try:
                if len(words) != 4:
                    raise ValueError
                pair = float(words[2]), float(words[3])
            except ValueError:
                raise MeasureError(f"cannot read the {what} line {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in pair):
                raise MeasureError(f"cannot read the {what} line {line.strip()!r}")
            found.setdefault(words[1].lower(), []).append(pair)
    return found


def searched(text):
    """{search name: [(middle, passed)]} from the @search lines of a log."""
    found = echoed(text, "@search", "search")
    for steps in found.values():
        for middle, passed in steps:
            if passed not in (0, 1):
                raise MeasureError(f"cannot read the search line: verdict {passed:g} is neither 0 nor 1")
    return {name: [(middle, bool(passed)) for middle, passed in steps] for name, steps in found.items()}


def held(text):
    """{search name: [(extreme, end)]} in V from the @held lines of a log."""
    return echoed(text, "@held", "no-edge")


def check_steps(where, search, log, steps, holding):
    """Refuse a search whose measures failed in any step, or a no-edge search without both of Q's
    figures for each step: ngspice would judge such a step on the verdict of the one before."""
    prefix = f"{search.name.lower()}_"
    failed = sorted(name for name in log.failed if name.startswith(prefix))
    if failed:
        raise MeasureError(f"{where}: measures {', '.join(failed)} failed")
    if search.rule == "no_edge" and len(holding) != len(steps):
        raise MeasureError(f"{where}: {len(holding)} steps with Q's extreme and end level, {len(steps)} steps")


def replay(where, search, logged, indices):
    """A logged search's (grid index, steps), its guess taken from the indices of the searches before it."""
    if search.guess is None:
        return bisect.replay(where, *search.window, logged)
    return bisect.replay(where, *search.window, logged, search.guess.index(indices, where), search.guess.first)


def charge(log, name, rising):
    """The charge (C) the source gave: positive; on a rising input the source's current is negative."""
    value = log.value(name)
    value = -value if rising else value
    if value <= 0:
        raise MeasureError(f"measure {name}: input charge {value:.4g} C is not positive")
    return value


MAX_FAULTS = 24  # faults listed in one error; the rest are counted


class Faults(list):
    """Every fault of a reading, so that one error names them all."""

    def attempt(self, where, action):
        try:
            return action()
        except (MeasureError, ValueError) as error:
            self.append(f"{where}: {error}")
            return None

    def raise_any(self, cell):
        if self:
            shown_faults = self[:MAX_FAULTS] + [f"... and {len(self) - MAX_FAULTS} more"] * (len(self) > MAX_FAULTS)
            raise MeasureError(f"{cell['name']}: {len(self)} faults:\n  " + "\n  ".join(shown_faults))


def read(the_plan, log, text):
    """The flop's results entry (see grims.char.results). Raises MeasureError naming every failure: a
    measure that failed or lies outside its window, a leakage state that did not settle or lost its
    stored level, and each constraint point whose search never or always failed."""
    cell, vdd = the_plan.cell, the_plan.corner.vdd
    flop = cell["flop"]
    clock, data, output = flop["clocked_on"], flop["data"], flop["output"]
    faults = Faults()

    leakage = {}
    for trial, (when, _) in zip(the_plan.leakage, cell["leakage"]):
        watts = faults.attempt(f"{trial.name} ({trial.about})", lambda: read_leakage(log, trial, vdd))
        if watts is not None:
            leakage[when] = (trial.state, watts)

    def leaking(levels):
        for state, watts in leakage.values():
            if all(state[pin] == level for pin, level in levels.items()):
                return watts
        raise MeasureError(f"no leakage figure for the state {side_text(levels)}")

    shape = (len(cell["index_slew_ns"]), len(cell["index_load_pf"]))
    tables = {name: [[None] * shape[1] for _ in range(shape[0])]
              for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy_pj", "fall_energy_pj")}
    clock_energy = {"rise_energy_pj": [None] * shape[0], "fall_energy_pj": [None] * shape[0]}
    caps = {}
    for trial in the_plan.clock_to_q:
        faults.attempt(f"{trial.name} ({trial.about})",
                       lambda: read_clock_to_q(the_plan, log, trial, leaking, tables, clock_energy, caps))
    for what, pin, rising in capacitance_edges(cell):
        faults.attempt(f"{the_plan.capacitance.name} ({the_plan.capacitance.about})",
                       lambda: add_charge(caps, log, the_plan.capacitance, what, pin, rising, vdd))

    for name, trial in the_plan.references.items():
        faults.attempt(f"{name} ({trial.about})", lambda: read_reference(the_plan, log, name, trial))

    logged, found, indices = searched(text), {}, {}
    holding = faults.attempt("search", lambda: held(text)) or {}
    for search in the_plan.searches:
        where = f"{search.table[1]} {search.table[2]} of {search.table[0]} at {search.point} ({search.name}: {search.about})"
        faults.attempt("search", lambda: check_steps(where, search, log, logged.get(search.name.lower(), []),
                                                      holding.get(search.name.lower(), [])))
        walked = faults.attempt("search", lambda: replay(where, search, logged.get(search.name.lower(), []), indices))
        if walked is None:
            continue
        indices[search.name] = walked[0]
        result = faults.attempt("search", lambda: bisect.conclude(where, *search.window, *walked))
        if result:
            found.setdefault(search.table, {}).setdefault(search.point, []).append(result.value)

    described = {}
    for pin, entry in cell["pins"].items():
        described[pin] = dict(entry)
        if entry["direction"] == "input":
            got = caps.get(pin)
            if not got or not got["rise"] or not got["fall"]:
                faults.append(f"{pin}: no capacitance was measured")
                continue
            described[pin] |= {"rise_capacitance_pf": max(got["rise"]) / (vdd / 2) * 1e12,
                               "fall_capacitance_pf": max(got["fall"]) / (vdd / 2) * 1e12,
                               "capacitance_pf": (sum(got["whole_rise"]) / len(got["whole_rise"])
                                                  + sum(got["whole_fall"]) / len(got["whole_fall"])) / 2 / vdd * 1e12}
    faults.raise_any(cell)
    described[clock]["clock"] = True
    described[clock]["internal_energy"] = {"index_slew_ns": list(cell["index_slew_ns"]), **clock_energy}

    constraints, slews = [], list(cell["constraint_slew_ns"])
    for pin in [pin for pin in (data, flop["scan_in"], flop["scan_enable"], *enable_pins(cell)) if pin in constrained(cell)]:
        for timing in ("setup_rising", "hold_rising"):
            entry = {"related_pin": clock, "pin": pin, "timing_type": timing, "index_related_ns": slews,
                     "index_constrained_ns": slews}
            for edge in ("rise_constraint", "fall_constraint"):
                entry[edge] = worse_table(found[(pin, timing, edge)], len(slews))
            constraints.append(entry)
    if clock in constrained(cell):
        pulse = {"related_pin": clock, "pin": clock, "timing_type": "min_pulse_width", "index_related_ns": slews}
        for edge in ("rise_constraint", "fall_constraint"):
            pulse[edge] = [max(found[(clock, "min_pulse_width", edge)][i, 0]) * 1e9 for i in range(len(slews))]
        constraints.append(pulse)

    return {"netlist": shown_netlist(cell), "pins": described,
            "leakage": [{"when": when, "power_nw": leakage[when][1] * 1e9 + 0.0} for when, _ in cell["leakage"]],
            "arcs": [{"related_pin": clock, "pin": output, "timing_sense": "non_unate", "timing_type": "rising_edge",
                      "index_slew_ns": list(cell["index_slew_ns"]), "index_load_pf": list(cell["index_load_pf"]), **tables}],
            "ff": {key: flop[key] for key in ("clocked_on", "next_state", "data", "scan_in", "scan_enable", "enable") if key in flop},
            "constraints": constraints}


def read_leakage(log, trial, vdd):
    """The supply's power (W) in a leakage trial's state: settled, with Q at its stored level."""
    a, b = (log.value(f"{trial.name}_{span}") for span in ("a", "b"))
    if abs(a - b) > max(LEAK_AGREE * max(abs(a), abs(b)), LEAK_FLOOR):
        raise MeasureError(f"the supply current is {-a:.4g} A, then {-b:.4g} A: not settled")
    held = log.value(f"{trial.name}_q")
    if abs(held - trial.state["Q"] * vdd) > SETTLED_SHARE * vdd:
        raise MeasureError(f"Q is at {held:.4g} V, not the stored level")
    watts = -vdd * (a + b) / 2
    if watts < 0:
        raise MeasureError(f"leakage is {watts:.3g} W, below zero")
    return watts


def read_clock_to_q(the_plan, log, trial, leaking, tables, clock_energy, caps):
    """One clock-to-Q trial's delays, slews and energies into the tables, and charges at the
    capacitance point."""
    cell, vdd = the_plan.cell, the_plan.corner.vdd
    flop = cell["flop"]
    clock, data = flop["clocked_on"], flop["data"]
    after = {"q_rise": {clock: 1, data: 1, "Q": 1}, "q_fall": {clock: 1, data: 0, "Q": 0},
             "idle_fall": {clock: 0, data: 1, "Q": 1}, "idle_rise": {clock: 1, data: 0, "Q": 0}}
    quiet = quiet_levels(cell)
    i, j = trial.point
    for word, rising in (("rise", 1), ("fall", 0)):
        start, end = trial.windows[f"q_{word}"]
        name = f"{trial.name}_d{word}"
        within(name, log.field(name, "trig"), start, end)
        within(name, log.field(name, "targ"), start, end)
        tables[f"cell_{word}"][i][j] = log.value(name) * 1e9
        name = f"{trial.name}_s{word}"
        slew = signed_slew(name, log.value(name), rising)
        last = latest(within(name, log.field(name, "trig"), start, end), within(name, log.field(name, "targ"), start, end))
        if last + SETTLED_TAUS * slew / LN4 > end:
            raise MeasureError(f"measure {name}: Q, at slew {slew * 1e12:.4g} ps, has not settled {SETTLED_TAUS} time "
                               f"constants before its window ends; the settling rule in grims/char/flop.py does not hold")
        tables[f"{word}_transition"][i][j] = slew * 1e9
    for what in ("q_rise", "q_fall", "idle_rise", "idle_fall"):
        start, end = trial.windows[what]
        name = f"{trial.name}_i{what}"
        length = interval(log, name, start, end, trial.step)
        energy = -log.value(name) * vdd * length - leaking({**quiet, **after[what]}) * length
        if what == "q_rise":
            energy -= trial.load * vdd ** 2
        if what.startswith("q_"):
            tables[f"{what[2:]}_energy_pj"][i][j] = energy * 1e12
        elif j == 0:  # the clock pin's own energy, by its slew, with the lightest Q load
            clock_energy[f"{what.split('_')[1]}_energy_pj"][i] = energy * 1e12
    if trial.point == tuple(cell["capacitance_point"]):
        for what, pin, rising in (("q_rise", clock, 1), ("idle_fall", clock, 0), ("q_fall", clock, 1),
                                  ("clock_fall", clock, 0), ("idle_rise", clock, 1), ("d_rise", data, 1), ("d_fall", data, 0)):
            add_charge(caps, log, trial, what, pin, rising, vdd)


def read_reference(the_plan, log, name, trial):
    """A reference's CLK -> Q: both crossings in the capture's window, Q at its new level at the end."""
    start, end = trial.windows["capture"]
    measure = f"{name}_nom"
    within(measure, log.field(measure, "trig"), start, end)
    within(measure, log.field(measure, "targ"), start, end)
    before, stored, pin = dict(trial.key[0]), trial.key[1], trial.key[2]
    output = the_plan.cell["flop"]["output"]
    level = next_state(the_plan.cell, {**before, pin: 1 - before[pin], output: stored})
    ended = log.value(f"{name}_end")
    if abs(ended - level * the_plan.corner.vdd) > SETTLED_SHARE * the_plan.corner.vdd:
        raise MeasureError(f"Q ends at {ended:.4g} V, not at its new level")
    return log.value(measure)


def add_charge(caps, log, trial, what, pin, rising, vdd):
    got = caps.setdefault(pin, {"rise": [], "fall": [], "whole_rise": [], "whole_fall": []})
    word = "rise" if rising else "fall"
    got[word].append(charge(log, f"{trial.name}_q{what}", rising))
    got[f"whole_{word}"].append(charge(log, f"{trial.name}_w{what}", rising))


def interval(log, name, start, end, step):
    """The length (s) over which ngspice took an AVG: from its own from= and to=, within a time step of
    the planned window."""
    begun, ended = log.field(name, "from"), log.field(name, "to")
    if abs(begun - start) > step or abs(ended - end) > step:
        raise MeasureError(f"measure {name}: ngspice took {begun:.7g} s to {ended:.7g} s, not the window "
                           f"{start:.7g} s to {end:.7g} s")
    return ended - begun


def shown_netlist(cell):
    return shown(cell_data.netlist(cell))
