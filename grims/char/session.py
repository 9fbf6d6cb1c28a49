"""Characterisation sessions, one per corner."""

import dataclasses
import time
from pathlib import Path

from . import BUILD, shown
from . import cells as cell_data
from . import deck as decks
from . import flop as flops
from . import spice
from .measure import Log, MeasureError, latest, signed_slew, within


@dataclasses.dataclass
class Session:
    corner: object
    folder: Path
    plans: list
    script: Path
    process: object = None
    log: Path = None
    began: float = 0.0
    seconds: float = 0.0


def prepare(corner, cells, points, folder=None):
    """Write the decks and the control script of one corner; returns the Session."""
    folder = Path(folder or BUILD / corner.name)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.log"):
        old.unlink()
    plans, lines = [], [f"* grims.char session: {', '.join(cell['name'] for cell in cells)} at {corner.name}", ".control"]
    for at, cell in enumerate(cells):
        deck = folder / f"{cell['name']}.cir"
        if flops.is_flop(cell):
            plan = flops.plan(cell, corner, points, f"c{at}")
            deck.write_text(flops.text(plan, folder))
            lines += flops.control(plan, deck.name)
        else:
            plan = decks.plan(cell, corner, points, f"c{at}")
            deck.write_text(decks.text(plan, points, folder))
            lines += decks.control(plan, deck.name)
        plans.append(plan)
    script = folder / "session.sp"
    script.write_text("\n".join(lines + ["quit", ".endc", ".end"]) + "\n")
    return Session(corner, folder, plans, script)


def start(session):
    session.began = time.monotonic()
    session.process, session.log = spice.start(session.script, session.folder)
    return session


def wait(session):
    """Wait for the session's ngspice; note its wall time (once)."""
    session.process.wait()
    if not session.seconds:
        session.seconds = time.monotonic() - session.began


def finish(session, points):
    """{cell name: its results entry}. Raises SpiceError or MeasureError on any failure."""
    wait(session)
    text = spice.finish(session.process, session.log)
    return collect(session, text, points)


def collect(session, text, points):
    log = Log(text, shown(session.log or session.folder / "session.log"))
    return {plan.cell["name"]: flops.read(plan, log, text) if isinstance(plan, flops.Plan) else read(plan, log, points)
            for plan in session.plans}


def run(corner, cells, points, folder=None):
    session = start(prepare(corner, cells, points, folder))
    return finish(session, points), session


def interval(log, name, start, end, step):
    """The length (s) over which ngspice took an AVG or INTEG: from its own from= and to=, which lie
    on time steps, within a time step of the planned window."""
    begun, ended = log.field(name, "from"), log.field(name, "to")
    if abs(begun - start) > step or abs(ended - end) > step:
        raise MeasureError(f"measure {name}: ngspice took {begun:.7g} s to {ended:.7g} s, not the window "
                           f"{start:.7g} s to {end:.7g} s")
    return ended - begun


def table(plan, values):
    """values {(i, j): x} as a list of rows [slew][load]."""
    shape = (len(plan.cell["index_slew_ns"]), len(plan.cell["index_load_pf"]))
    return [[values[i, j] for j in range(shape[1])] for i in range(shape[0])]


def read(plan, log, points):
    """One cell's results entry (see grims.char.results) from the session's log."""
    cell, vdd = plan.cell, plan.corner.vdd
    leakage = [(when, levels, log.value(plan.leakage_name(state)))
               for state, (when, levels) in enumerate(cell["leakage"])]
    for when, _, watts in leakage:
        if watts < 0:
            raise MeasureError(f"{cell['name']}: leakage when {when or 'always'} is {watts:.3g} W, below zero")
    inputs = [pin for pin, data in cell["pins"].items() if data["direction"] == "input"]

    def leaking(levels):
        for when, state, watts in leakage:
            if state == levels:
                return watts
        raise ValueError(f"{cell['name']}: no leakage state has the inputs {levels}")

    arcs, pins = [], {}
    for a, arc in enumerate(cell["arcs"]):
        tables = {name: {} for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                         "rise_energy_pj", "fall_energy_pj")}
        for point in (point for point in plan.points if point.arc == a):
            for edge in (0, 1):
                start, end = plan.window(point, edge)
                rising = plan.output_edge(a, edge)
                word = decks.EDGES[rising]
                name = plan.name("d", point, edge)
                within(name, log.field(name, "trig"), start, end)
                within(name, log.field(name, "targ"), start, end)
                delay = log.value(name)
                name = plan.name("s", point, edge)
                slew = signed_slew(name, log.value(name), rising)
                last = latest(within(name, log.field(name, "trig"), start, end), within(name, log.field(name, "targ"), start, end))
                if last + decks.SETTLED_TAUS * slew / decks.LN4 > end:
                    raise MeasureError(f"measure {name}: the output, at slew {slew * 1e12:.4g} ps, has not settled "
                                       f"{decks.SETTLED_TAUS} time constants before its window ends ({end - last:.4g} s after "
                                       f"the last crossing); the settling rule in grims/char/deck.py does not hold")
                name = plan.name("i", point, edge)
                length = interval(log, name, start, end, plan.step)
                levels = {pin: int(edge == 0) if pin == arc["related_pin"] else arc["side"][pin] for pin in inputs}
                supplied = -log.value(name) * vdd * length
                energy = supplied - leaking(levels) * length - (point.load * vdd ** 2 if rising else 0.0)
                tables[f"cell_{word}"][point.i, point.j] = delay * 1e9
                tables[f"{word}_transition"][point.i, point.j] = slew * 1e9
                tables[f"{word}_energy_pj"][point.i, point.j] = energy * 1e12
                if (point.i, point.j) == tuple(cell["capacitance_point"]) and decks.first_arc(cell, arc["related_pin"]) == a:
                    name = plan.name("q", point, edge)
                    charge = -log.value(name) if edge == 0 else log.value(name)  # the source gives charge on a rising input
                    if charge <= 0:
                        raise MeasureError(f"measure {name}: input charge {charge:.4g} C is not positive")
                    key = ("rise" if edge == 0 else "fall") + "_capacitance_pf"
                    pins.setdefault(arc["related_pin"], {})[key] = charge / (vdd / 2) * 1e12
                    name = plan.name("w", point, edge)
                    whole = -log.value(name) if edge == 0 else log.value(name)
                    if whole <= 0:
                        raise MeasureError(f"measure {name}: input charge {whole:.4g} C is not positive")
                    pins[arc["related_pin"]].setdefault("whole_pf", []).append(whole / vdd * 1e12)
        arcs.append({**{key: arc[key] for key in ("related_pin", "pin", "timing_sense", "timing_type")},
                     "index_slew_ns": list(cell["index_slew_ns"]), "index_load_pf": list(cell["index_load_pf"]),
                     **{name: table(plan, values) for name, values in tables.items()}})
    described = {}
    for pin, data in cell["pins"].items():
        described[pin] = dict(data)
        if data["direction"] == "input":
            if set(pins.get(pin, {})) != {"rise_capacitance_pf", "fall_capacitance_pf", "whole_pf"} or len(pins[pin]["whole_pf"]) != 2:
                raise MeasureError(f"{cell['name']}: no capacitance was measured for input {pin}")
            described[pin] |= {key: pins[pin][key] for key in ("rise_capacitance_pf", "fall_capacitance_pf")}
            described[pin]["capacitance_pf"] = sum(pins[pin]["whole_pf"]) / 2
    return {"netlist": shown(cell_data.netlist(cell)), "pins": described,
            "leakage": [{"when": when, "power_nw": watts * 1e9 + 0.0}  # + 0.0: a tap's -0.0 reads 0.0
                        for when, _, watts in leakage],
            "arcs": arcs}


def raw_energies(plan, log):
    """{(arc, i, j, output edge): energy the supply gave over the window, J}; for tests and checks."""
    found = {}
    for point in plan.points:
        for edge in (0, 1):
            name = plan.name("i", point, edge)
            length = interval(log, name, *plan.window(point, edge), plan.step)
            found[point.arc, point.i, point.j, plan.output_edge(point.arc, edge)] = -log.value(name) * plan.corner.vdd * length
    return found

