"""Flop clock energy after layout."""

import argparse
import concurrent.futures
import dataclasses
import hashlib
import json
import os
import re
import sys
import threading
import time
from pathlib import Path

from grims import clocknet
from grims.char import corners as corner_data
from grims.char import shown
from grims.char.measure import Log, MeasureError
from grims.char.waveform import read as read_waveform
from grims.study import flopclock
from grims.study.flopclock import (ENERGY_STEP, FIRST, HIGH, KIT_PINS, LOAD, LOW, MEASURED, OURS_PINS, PERIOD,
                                   SETTLE, BenchError, EnergyPlan, batch, final, instance, pwl, pwl_pairs,
                                   window_length)

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "flop_layout"
EXTRACTED = ROOT / "build" / "extracted"
CONFIG = "signoff/grims12t.toml"
KIT_LAYOUTS = ("sky130A/libs.ref/sky130_fd_sc_hd/mag/{cell}.mag",
               "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
CORNERS = flopclock.CORNERS
BENCH = "grims.study.flop_layout"

TOGGLE_PHASE = 0.6  # D changes 1 ns after the falling clock edge, away from the window's start at 0.75
DE_DROP = FIRST + 1.6 * PERIOD  # DE falls while settling, so the flop holds by recirculation
Q_CHECK_PHASE = 0.45  # Q is read at the end of each high phase while D toggles


@dataclasses.dataclass(frozen=True)
class Flop:
    key: str
    cell: str
    pins: dict  # role (CLK D SE SI DE Q) -> port name
    about: str


@dataclasses.dataclass(frozen=True)
class Driver:
    cell: str
    netlist: Path
    input: str = "A"
    output: str = "X"


@dataclasses.dataclass(frozen=True)
class Case:
    tag: str
    kind: str  # held, toggle, held_de0
    levels: dict  # role -> level, or (level, [(50 % time, rising)])


FLOPS = {
    "sdff": Flop("sdff", "grims12t_sdff_1", OURS_PINS, "ours"),
    "sdfxtp": Flop("sdfxtp", "sky130_fd_sc_hd__sdfxtp_1", KIT_PINS, "the kit's scan flop"),
    "sedff": Flop("sedff", "grims12t_sedff_1", {**OURS_PINS, "DE": "DE"}, "ours, with data enable"),
    "sedfxtp": Flop("sedfxtp", "sky130_fd_sc_hd__sedfxtp_1", {**KIT_PINS, "DE": "DE"},
                    "the kit's scan flop with data enable"),
}
REFERENCE = "sdfxtp"
# Each of our flops against the kit flop of the same function
COUNTERPARTS = {"sdff": "sdfxtp", "sedff": "sedfxtp"}
DRIVER_CELL = "sky130_fd_sc_hd__clkbuf_1"


# ---------------------------------------------------------------- netlists

def layouts(cell):
    """The layout files that an extracted netlist of cell must be newer than."""
    if cell.startswith("grims12t_"):
        found = [ROOT / "cells" / cell / f"{cell}.mag"]
    else:
        pdk = Path(os.environ.get("PDK_ROOT", ""))
        found = [pdk / pattern.format(cell=cell) for pattern in KIT_LAYOUTS]
    found = [path for path in found if path.is_file()]
    if not found:
        raise BenchError(f"no layout of {cell} found (for ours cells/{cell}/{cell}.mag, for the kit's "
                         f"{' or '.join(KIT_LAYOUTS).format(cell=cell)} under $PDK_ROOT)")
    return found


def extracted(cell, folder=EXTRACTED, layout_files=None):
    """The path of folder/cell.spice from signoff extract; BenchError when it is missing or stale."""
    path = Path(folder) / f"{cell}.spice"
    command = f"signoff extract {CONFIG} {cell}"
    if cell.startswith("grims12t_"):
        command = f"make build/netlist/{cell}.spice && {command}"
    if not path.is_file():
        raise BenchError(f"{shown(path)} is missing: run '{command}' from the project's root")
    for layout in layout_files if layout_files is not None else layouts(cell):
        if Path(layout).stat().st_mtime > path.stat().st_mtime:
            raise BenchError(f"{shown(path)} is older than its layout {shown(layout)}: run '{command}' "
                             "from the project's root")
    return path


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]


# Scale factors of SPICE values
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?", re.I)


def farads(text, name):
    match = VALUE.fullmatch(text)
    if not match:
        raise BenchError(f"capacitor {name}: value {text!r} is not a number")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def net_capacitance(text, cell, nets):
    """{net: F} of every capacitor in the subckt with a terminal on net; one between two nets counts on both."""
    every = clocknet.subckts(text)
    top = clocknet.pick(every, cell)
    sums = {net: 0.0 for net in nets}
    for words in clocknet.flat(every, top):
        if words[0][0].upper() != "C":
            continue
        ends = {words[1].lower(), words[2].lower()}
        for net in nets:
            if net.lower() in ends and len(ends) == 2:
                sums[net] += farads(words[3], words[0])
    return sums


# ---------------------------------------------------------------- cases

def toggle_edges():
    """D's edges while it toggles: one per cycle, through the settling and measured cycles."""
    return [(FIRST + (k + TOGGLE_PHASE) * PERIOD, int(k % 2 == 0)) for k in range(SETTLE + MEASURED)]


def level_at(level, moment):
    """A pin's level at a time: its start, changed by every edge whose middle is earlier."""
    value, edges = level if isinstance(level, tuple) else (level, [])
    for middle, rising in edges:
        if middle < moment:
            value = int(rising)
    return int(value)


def cases(flop):
    """The data cases of one flop: D held at 0 and 1, D toggling, and for a DE flop D held with DE = 0."""
    enable = "DE" in flop.pins
    suffix = "de1" if enable else ""
    extra = {"DE": 1} if enable else {}
    found = [Case(f"d{d}{suffix}", "held", {"D": d, "SI": d, "SE": 0, **extra}) for d in (0, 1)]
    found.append(Case(f"dt{suffix}", "toggle", {"D": (0, toggle_edges()), "SI": 0, "SE": 0, **extra}))
    if enable:
        found += [Case(f"d{d}de0", "held_de0", {"D": d, "SI": d, "SE": 0, "DE": (1, [(DE_DROP, 0)])}) for d in (0, 1)]
    return found


def q_checks(case, plan=EnergyPlan()):
    """[(measure name, time, expected Q)] of one case."""
    tag = case.tag
    if case.kind == "toggle":
        return [(f"q{k}_{tag}", FIRST + (k + Q_CHECK_PHASE) * PERIOD, level_at(case.levels["D"], FIRST + k * PERIOD))
                for k in range(SETTLE, SETTLE + MEASURED)]
    stored = final(case.levels["D"])
    return [(f"qw_{tag}", plan.window[1], stored), (f"ql_{tag}", plan.low[1], stored), (f"qh_{tag}", plan.high[1], stored)]


# ---------------------------------------------------------------- deck

def prepared(flop, netlist, folder):
    """(include line, subckt name, ports, clock inverter facts) of the flop: the clocknet rewrite when it
    finds the clock inverters, else the extracted netlist as it is."""
    text = Path(netlist).read_text()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        result = clocknet.rewrite(text, clock=flop.pins["CLK"], top=flop.cell)
    except clocknet.ClockNetError as error:
        every = clocknet.subckts(text)
        if flop.cell.lower() not in every:
            raise BenchError(f"{shown(netlist)}: no .subckt {flop.cell}") from None
        include = f'.include "{os.path.relpath(netlist, folder)}"'
        return include, flop.cell, tuple(every[flop.cell.lower()].ports), {"inverters": None, "rewrite": str(error)}
    path = folder / f"{result.name}.spice"
    path.write_text(result.text)
    inverters = [{"input": i.input, "output": i.output, "nfets": len(i.nfets), "pfets": len(i.pfets)}
                 for i in result.inverters]
    return f'.include "{path.name}"', result.name, result.ports, {"inverters": inverters, "rewrite": None}


def driver_ports(driver):
    every = clocknet.subckts(Path(driver.netlist).read_text())
    if driver.cell.lower() not in every:
        raise BenchError(f"{shown(driver.netlist)}: no .subckt {driver.cell}")
    return every[driver.cell.lower()].ports


def energy_deck(flop, netlist, driver, corner, points, folder, plan=EnergyPlan()):
    """(deck lines, control lines, cases, clock inverter facts) of one flop's bench: one flop and one
    driver per case, each with its own sources."""
    include, subckt, ports, facts = prepared(flop, netlist, folder)
    split = facts["inverters"] is not None
    vdd = corner.vdd
    (w0, w1), (l0, l1), (h0, h1) = plan.window, plan.low, plan.high
    clock = pwl(pwl_pairs(points, vdd, 0, plan.edges()))
    drive_ports = driver_ports(driver)
    lines = flopclock.header(corner, [include, f'.include "{os.path.relpath(driver.netlist, folder)}"'],
                             f"clock energy of {flop.cell} driven by {driver.cell}", bench=BENCH)
    measures = []
    every = cases(flop)
    for case in every:
        tag = case.tag
        sources = [f"vdd_{tag}", f"vdrv_{tag}"] + ([f"vclk_{tag}"] if split else [])
        lines += [f"* case {tag}", f"vdd_{tag} vdd_{tag} 0 {vdd:g}", f"vdrv_{tag} vdrv_{tag} 0 {vdd:g}",
                  f"vin_{tag} in_{tag} 0 {clock}",
                  instance(f"drv_{tag}", drive_ports, {"VGND": "0", "VNB": "0", "VPWR": f"vdrv_{tag}",
                                                       "VPB": f"vdrv_{tag}", driver.input: f"in_{tag}",
                                                       driver.output: f"out_{tag}"}, driver.cell),
                  # Sense the pin's current between the driver and the flop
                  f"vpin_{tag} out_{tag} clk_{tag} 0",
                  f"cq_{tag} q_{tag} 0 {LOAD:.6g}"]
        wires = {"VGND": "0", "VNB": "0", "VPWR": f"vdd_{tag}", "VPB": f"vdd_{tag}",
                 flop.pins["CLK"]: f"clk_{tag}", flop.pins["Q"]: f"q_{tag}"}
        if split:
            wires["VCLK"] = f"vclk_{tag}"
            lines.append(f"vclk_{tag} vclk_{tag} 0 {vdd:g}")
        for role, level in case.levels.items():
            wires[flop.pins[role]] = f"{role.lower()}_{tag}"
            start, edges = level if isinstance(level, tuple) else (level, [])
            lines.append(f"v{role.lower()}_{tag} {role.lower()}_{tag} 0 " +
                         (pwl(pwl_pairs(points, vdd, start, edges)) if edges else f"{vdd * start:g}"))
        lines.append(instance(tag, ports, wires, subckt))
        for source in sources:
            measures += [f".meas tran e_{source} INTEG i({source}) FROM={w0:.12g} TO={w1:.12g}",
                         f".meas tran lo_{source} AVG i({source}) FROM={l0:.12g} TO={l1:.12g}",
                         f".meas tran hi_{source} AVG i({source}) FROM={h0:.12g} TO={h1:.12g}"]
        measures += [f".meas tran qup{k}_{tag} INTEG i(vpin_{tag}) FROM={u0:.12g} TO={u1:.12g}"
                     for k, (u0, u1) in enumerate(plan.up_phases(points))]
        measures.append(f".meas tran pinhi_{tag} AVG i(vpin_{tag}) FROM={h0:.12g} TO={h1:.12g}")
        measures += [f".meas tran {name} FIND v(q_{tag}) AT={at:.12g}" for name, at, _ in q_checks(case, plan)]
    control = [f"tran {ENERGY_STEP / 5:.6g} {plan.stop:.12g} 0 {ENERGY_STEP:.6g}"]
    return lines + measures, control, every, facts


# ---------------------------------------------------------------- reading

def supplied(log, source, vdd, plan=EnergyPlan()):
    """(energy per cycle less leakage in J, leakage in W) that a supply source gives over the window."""
    w0, w1 = plan.window
    length = window_length(log, f"e_{source}", w0, w1, ENERGY_STEP)
    leak = -(log.value(f"lo_{source}") + log.value(f"hi_{source}")) / 2 * vdd
    return (-log.value(f"e_{source}") * vdd - leak * length) / MEASURED, leak


def read_energy(log, corner, every, points, split, plan=EnergyPlan()):
    """{tag: figures} of the bench's log; a failed, garbled or missing measure raises MeasureError."""
    vdd = corner.vdd
    found = {}
    for case in every:
        tag = case.tag
        wrong = []
        for name, _, want in q_checks(case, plan):
            volts = log.value(name)
            if not (volts > HIGH * vdd if want else volts < LOW * vdd):
                wrong.append(f"Q = {volts:.3g} V at {name}, expected {want}")
        if wrong:
            found[tag] = {"flop_failure": "; ".join(wrong)}
            continue

        e_vdd, p_vdd = supplied(log, f"vdd_{tag}", vdd, plan)
        e_vclk, p_vclk = supplied(log, f"vclk_{tag}", vdd, plan) if split else (None, None)
        e_driver, p_driver = supplied(log, f"vdrv_{tag}", vdd, plan)

        # Charge into the pin on rising edges, less the pin's own leakage
        charge = 0.0
        for k, (u0, u1) in enumerate(plan.up_phases(points)):
            name = f"qup{k}_{tag}"
            charge += log.value(name) - log.value(f"pinhi_{tag}") * window_length(log, name, u0, u1, ENERGY_STEP)
        if charge <= 0:
            raise MeasureError(f"{tag}: the CLK pin drew {charge:.4g} C over its rising phases")
        e_pin = vdd * charge / MEASURED

        found[tag] = {"E_flop_fj": (e_vdd + (e_vclk or 0.0) + e_pin) * 1e15, "E_vdd_fj": e_vdd * 1e15,
                      "E_vclk_fj": None if e_vclk is None else e_vclk * 1e15, "E_pin_fj": e_pin * 1e15,
                      "C_pin_ff": charge / MEASURED / vdd * 1e15, "E_driver_fj": e_driver * 1e15,
                      "leakage_vdd_nw": p_vdd * 1e9, "leakage_vclk_nw": None if p_vclk is None else p_vclk * 1e9,
                      "leakage_driver_nw": p_driver * 1e9}
    return found


def worse(figures):
    """The tag of the larger figure of {tag: fJ}: the worse stored state."""
    if not figures:
        raise ValueError("no stored state to pick from")
    return max(sorted(figures), key=lambda tag: figures[tag])


def held_figure(states, every, kind):
    """The figure of one group of held cases: the worse stored state, or the failure that leaves none."""
    tags = [case.tag for case in every if case.kind == kind]
    failed = [f"{tag}: {states[tag]['flop_failure']}" for tag in tags if "flop_failure" in states[tag]]
    if failed:
        return {"flop_failure": "; ".join(failed), "E_flop_fj": None}
    tag = worse({tag: states[tag]["E_flop_fj"] for tag in tags})
    pick = states[tag]
    return {"worse_state": tag, "E_flop_fj": pick["E_flop_fj"], "E_driver_fj": pick["E_driver_fj"],
            "E_pin_fj": pick["E_pin_fj"], "C_pin_ff": max(states[t]["C_pin_ff"] for t in tags)}


def toggle_split(states, every):
    """The toggling case's figure split into the clock's part and the data's own switching."""
    toggle = next(case.tag for case in every if case.kind == "toggle")
    held = [case.tag for case in every if case.kind == "held"]
    failed = [f"{tag}: {states[tag]['flop_failure']}" for tag in [toggle, *held] if "flop_failure" in states[tag]]
    if failed:
        return {"flop_failure": "; ".join(failed), "E_flop_fj": None}
    state = states[toggle]
    vdd_held = sum(states[tag]["E_vdd_fj"] for tag in held) / len(held)
    clock = state["E_pin_fj"] + vdd_held + (state["E_vclk_fj"] or 0.0)
    return {"state": toggle, "E_flop_fj": state["E_flop_fj"], "E_driver_fj": state["E_driver_fj"],
            "E_pin_fj": state["E_pin_fj"], "E_vclk_fj": state["E_vclk_fj"], "E_vdd_held_fj": vdd_held,
            "E_clock_fj": clock, "E_data_fj": state["E_vdd_fj"] - vdd_held,
            "note": None if state["E_vclk_fj"] is not None else
            "no clock inverter found, so its energy is not measured apart: it is inside both VDD figures"}


def run_flop(flop, netlist, driver, corner, points, folder):
    """One flop's bench at one corner: one ngspice run in folder."""
    lines, control, every, facts = energy_deck(flop, netlist, driver, corner, points, folder)
    log = batch(folder, "energy", lines, control)
    states = read_energy(log, corner, every, points, split=facts["inverters"] is not None)
    text = Path(netlist).read_text()
    nets = [flop.pins["CLK"]] + [inverter["output"] for inverter in facts["inverters"] or []]
    found = {"cell": flop.cell, "netlist": shown(netlist), "sha256": digest(netlist), "driver": driver.cell,
             "clock_inverters": facts["inverters"], "clock_rewrite_error": facts["rewrite"],
             "clock_gates": clocknet.gate_counts(text, flop.pins["CLK"], top=flop.cell),
             "extracted_ff": {net: value * 1e15 for net, value in net_capacitance(text, flop.cell, nets).items()},
             "states": states, "held": held_figure(states, every, "held"), "toggle": toggle_split(states, every),
             "folder": shown(folder)}
    if any(case.kind == "held_de0" for case in every):
        found["held_de0"] = held_figure(states, every, "held_de0")
    return found


# ---------------------------------------------------------------- the run

def ratios(found):
    """Each flop's figures over sdfxtp_1's at the same corner; None where either is missing."""
    reference = found.get(REFERENCE, {})
    for key, flop in found.items():
        for group in ("held", "held_de0", "toggle"):
            if group not in flop:
                continue
            ours = flop[group].get("E_flop_fj")
            theirs = reference.get("held" if group == "held_de0" else group, {}).get("E_flop_fj")
            flop[group]["ratio"] = ours / theirs if ours is not None and theirs else None


def held_worst(flop):
    """The held figure of a flop: the worse stored state, and for a DE flop the worse of DE = 1 and DE = 0."""
    groups = [flop[group] for group in ("held", "held_de0") if group in flop]
    if any(group.get("E_flop_fj") is None for group in groups):
        return None
    return max(group["E_flop_fj"] for group in groups)


def versus_kit(found):
    """Each of our flops over its kit counterpart at the same corner, held (worst) and toggling."""
    for key, kit in COUNTERPARTS.items():
        if key not in found or kit not in found or "error" in found[key] or "error" in found[kit]:
            continue
        ours, theirs = found[key], found[kit]
        held = (held_worst(ours), held_worst(theirs))
        toggle = (ours["toggle"].get("E_flop_fj"), theirs["toggle"].get("E_flop_fj"))
        ours["versus"] = {"kit": kit, "held_fj": held[0], "kit_held_fj": held[1],
                          "held": held[0] / held[1] if None not in held and held[1] else None,
                          "toggle": toggle[0] / toggle[1] if None not in toggle and toggle[1] else None}


def failures(results):
    lines = []
    for name, found in results["corners"].items():
        for key, flop in found.items():
            if flop.get("error"):
                lines.append(f"{name} {key}: error: {flop['error']}")
                continue
            for group in ("held", "held_de0", "toggle"):
                if flop.get(group, {}).get("flop_failure"):
                    lines.append(f"{name} {key} {group}: flop failure: {flop[group]['flop_failure']}")
    return lines


def figure(value, digits=2):
    return "-" if value is None else f"{value:.{digits}f}"


def table(results):
    rows = [("corner", "flop", "held", "state", "ratio", "toggle", "held DE=0", "vs kit", "E_pin", "C_pin", "driver", "CLK net")]
    for name, found in results["corners"].items():
        for key, flop in found.items():
            if "error" in flop:
                rows.append((name, key, "error", *("-",) * 9))
                continue
            held, toggle = flop["held"], flop["toggle"]
            rows.append((name, key, figure(held.get("E_flop_fj")), held.get("worse_state", "-"),
                         figure(held.get("ratio"), 3), figure(toggle.get("E_flop_fj")),
                         figure(flop.get("held_de0", {}).get("E_flop_fj")),
                         figure(flop.get("versus", {}).get("held"), 3), figure(held.get("E_pin_fj")),
                         figure(held.get("C_pin_ff")), figure(held.get("E_driver_fj")),
                         figure(flop["extracted_ff"].get(FLOPS[key].pins["CLK"]))))
    widths = [max(len(str(row[i])) for row in rows) for i in range(len(rows[0]))]
    lines = ["  ".join(str(cell).rjust(width) for cell, width in zip(row, widths)) for row in rows]
    lines.insert(1, "energies in fJ per cycle (held: the worse stored state), capacitances in fF; "
                    "vs kit: held, worse of DE = 1 and 0, over the kit flop of the same function")
    lines.append(f"run: {results['run']['command']}, {results['run']['date']}, {results['run']['commit']}, "
                 f"{results['seconds']} s")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=f"python3 -m {BENCH}",
        description="Clock energy of grims12t_sdff_1, grims12t_sedff_1, sky130_fd_sc_hd__sdfxtp_1 and sky130_fd_sc_hd__sedfxtp_1 "
                    "after layout, each CLK driven by sky130_fd_sc_hd__clkbuf_1, at tt and ss. Reads the netlists "
                    "that signoff extract wrote to build/extracted/ and stops when one is missing or older than "
                    "its layout. Needs build/char/waveform.json. Writes build/flop_layout/results.json; the exit "
                    "status is 1 on any failure. Method: doc/study/flop-layout.md.")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice processes at once (default 3)")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="corners (default: both)")
    args = parser.parse_args(argv)
    began = time.monotonic()

    # Check the inputs
    try:
        facts = flopclock.run_facts(BENCH)
        points = read_waveform(ROOT / "build/char/waveform.json")
        corners = {name: corner_data.corner(name) for name in (args.corner or CORNERS)}
        netlists = {key: extracted(flop.cell) for key, flop in FLOPS.items()}
        driver = Driver(DRIVER_CELL, extracted(DRIVER_CELL))
    except (OSError, ValueError, RuntimeError) as error:
        print(f"{BENCH}: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    OUT.mkdir(parents=True, exist_ok=True)
    results = {"run": facts,
               "settings": {**flopclock.settings(), "driver": DRIVER_CELL, "toggle_phase": TOGGLE_PHASE,
                            "jobs": args.jobs},
               "netlists": {path.stem: {"path": shown(path), "sha256": digest(path)}
                            for path in [*netlists.values(), driver.netlist]},
               "corners": {name: {} for name in corners}}

    # Run every flop at every corner
    lock = threading.Lock()

    def say(line):
        with lock:
            print(f"{BENCH}: {line}", flush=True)

    def job(name, key):
        say(f"start {name} {FLOPS[key].cell}")
        found = flopclock.attempt(run_flop, FLOPS[key], netlists[key], driver, corners[name], points,
                                  OUT / name / key)
        with lock:
            results["corners"][name][key] = found
        say(f"done {name} {FLOPS[key].cell}" + (f" ({found['error']})" if "error" in found else ""))

    with concurrent.futures.ThreadPoolExecutor(max(1, args.jobs)) as pool:
        for future in [pool.submit(job, name, key) for name in corners for key in FLOPS]:
            future.result()

    # Order, compare and write
    for name in corners:
        results["corners"][name] = {key: results["corners"][name][key] for key in FLOPS}
        ratios(results["corners"][name])
        versus_kit(results["corners"][name])
    results["failures"] = failures(results)
    results["seconds"] = round(time.monotonic() - began, 1)
    (OUT / "results.json").write_text(json.dumps(results, indent=1) + "\n")
    print(table(results))
    for line in results["failures"]:
        print(f"{BENCH}: {line}", file=sys.stderr)
    return 1 if results["failures"] else 0


if __name__ == "__main__":
    sys.exit(main())
