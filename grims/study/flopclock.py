"""Flop clock-scheme study."""

import argparse
import concurrent.futures
import dataclasses
import datetime
import json
import math
import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

from grims import clocknet
from grims.char import corners as corner_data
from grims.char import shown, spice
from grims.char.measure import Log, MeasureError
from grims.char.waveform import lead, read as read_waveform, scaled_edge

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "flopclock"
KIT_SPICE = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")

PERIOD = 10e-9  # s, clock period, 50 % duty
SETTLE = 2  # cycles before the measured ones
MEASURED = 4  # cycles measured
SLEW = 100e-12  # s, 20-80 %, clock and data edges
LOAD = 5e-15  # F on Q
FIRST = 2e-9  # s, the first rising clock edge's 50 % time
ENERGY_STEP = 5e-12  # s, largest time step of the energy bench
TIMING_STEP = 2e-12  # s, largest time step of the timing and chain benches
WINDOW = 1e-9  # s, each side of the clock edge: the setup and hold search window
BISECTION_STEPS = 12  # fixed count: resolution 2 WINDOW / 2^12 = 0.49 ps
PUSH_OUT = 0.10  # a point passes while CLK-to-Q <= (1 + PUSH_OUT) x nominal
NOMINAL_LEAD = 3e-9  # s, data edge before the clock edge for the nominal CLK-to-Q
HIGH = 0.9  # Q is 1 above HIGH vdd, 0 below LOW vdd
LOW = 0.1
DISTURBANCE = 0.10  # of vdd: the most Q may leave its rail while it holds
ENABLE_DROP = 0.25  # periods after the first edge: DE falls ahead of a rising-DE test
RECIRCULATED = 24  # cycles held with DE low, each with a D edge
LEAST_RECIRCULATED = 20


class BenchError(RuntimeError):
    """A bench that could not give its figure."""


class FlopFailure(BenchError):
    """The flop did not do what a flop must (store or capture a value): a finding, with no figure."""


@dataclasses.dataclass(frozen=True)
class Candidate:
    key: str
    subckt: str
    source: str  # project-relative file, or KIT_SPICE
    pins: dict  # role (CLK D SE SI DE Q and supplies) -> port name
    about: str

    @property
    def kit(self):
        return self.source == KIT_SPICE

    def text(self):
        path = Path(os.path.expandvars(self.source)) if self.kit else ROOT / self.source
        if not path.is_file():
            raise BenchError(f"{self.source} is missing")
        return path.read_text()

    def include(self, folder):
        return f'.include "{self.source}"' if self.kit else f'.include "{os.path.relpath(ROOT / self.source, folder)}"'


OURS_PINS = {"CLK": "CLK", "D": "D", "SE": "SE", "SI": "SI", "Q": "Q"}
KIT_PINS = {"CLK": "CLK", "D": "D", "SE": "SCE", "SI": "SCD", "Q": "Q"}
CANDIDATES = {
    "K": Candidate("K", "sdff_keeper", "cells/grims12t_sdff_1/candidates/sdff_keeper.spice", OURS_PINS,
                   "TG master-slave, one local clock inverter, weak unclocked keepers (L = 1 um)"),
    "C": Candidate("C", "sdff_clocked", "cells/grims12t_sdff_1/candidates/sdff_clocked.spice", OURS_PINS,
                   "TG master-slave, one local clock inverter, clocked tristate feedback"),
    "C36": Candidate("C36", "sdff_clocked36", "cells/grims12t_sdff_1/candidates/sdff_clocked36.spice", OURS_PINS,
                     "C with every clocked nfet at 0.36 um (special_nfet_01v8)"),
    "G": Candidate("G", "sdff_gated", "cells/grims12t_sdff_1/candidates/sdff_gated.spice", OURS_PINS,
                   "C36 with an AOI22 input in place of its transmission-gate mux and inverter"),
    "kit": Candidate("kit", "sky130_fd_sc_hd__sdfxtp_1", KIT_SPICE, KIT_PINS,
                     "the kit's scan flop: two clock inverters, clocked feedback"),
}
SEDFF = Candidate("sedff", "sky130_fd_sc_hd__sedfxtp_1", KIT_SPICE, {**KIT_PINS, "DE": "DE"},
                  "the kit's scan flop with data enable (the twin's stage A)")
ENABLED = Candidate("E", "sedff_gated", "cells/grims12t_sedff_1/candidates/sedff_gated.spice",
                    {**OURS_PINS, "DE": "DE"},
                    "grims12t_sedff_1 as drawn: G's core at its drawn sizes, an AOI222 enable and scan mux, Q fed back")
DRAWN = Candidate("G_drawn", "sdff_drawn", "cells/grims12t_sdff_1/candidates/sdff_drawn.spice", OURS_PINS,
                  "grims12t_sdff_1 as drawn: G with IMP and ISP at 0.42 um and FSN1 at 0.36 um")
ENABLE_FLOPS = {"E": ENABLED, "sedff": SEDFF}
REFERENCE = {"E": "sedff", "sedff": "sedff"}  # the kit flop each ratio is taken against; else "kit"
DRIVER = "sky130_fd_sc_hd__clkbuf_4"


# ---------------------------------------------------------------- waveforms

def pwl_pairs(points, vdd, level, edges, slew=SLEW):
    """(time, volts) pairs: level (0 or 1) from time 0, then each (50 % time, rising) edge of this
    20-80 % slew, in the characteriser's shape (scaled_edge; a falling edge is the rising shape
    mirrored). Edges must alternate and must not overlap."""
    pairs = [(0.0, vdd * level)]
    for middle, rising in edges:
        if bool(rising) == bool(level):
            raise ValueError(f"an edge at {middle:.4g} s does not change the level")
        times, shares = scaled_edge(points, slew, 1 if rising else 0)
        pairs += [(float(t + middle), float(vdd * (s if rising else 1 - s))) for t, s in zip(times, shares)]
        level = 1 if rising else 0
    if any(b[0] <= a[0] for a, b in zip(pairs, pairs[1:])):
        raise ValueError("edges overlap or run backwards")
    return pairs


def pwl(pairs):
    return "pwl(" + " ".join(f"{t:.12g} {v:.9g}" for t, v in pairs) + ")"


def clock_edges(count, first=FIRST, period=PERIOD):
    """[(50 % time, rising)] of count whole cycles, rising edges at first + k period."""
    return [edge for k in range(count) for edge in ((first + k * period, 1), (first + k * period + period / 2, 0))]


# ---------------------------------------------------------------- runs

def run_facts(module="grims.study.flopclock"):
    """The run's name: command, date, commit (with 'with uncommitted changes' when dirty)."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, check=True,
                               capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise BenchError(f"git: {error}") from None
    return {"command": " ".join([f"python3 -m {module}", *sys.argv[1:]]),
            "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
            "commit": commit + (" with uncommitted changes" if dirty else "")}


def header(corner, includes, title, bench="grims.study.flopclock"):
    return [f"* {bench}: {title} at {corner.name}", spice.models(corner.process), *includes,
            f".temp {corner.temp:g}", spice.OPTIONS]


def batch(folder, name, lines, control):
    """Write folder/name.cir with its control block and run it; the Log of its output."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.cir"
    deck.write_text("\n".join(lines + [".control", *control, "quit", ".endc", ".end"]) + "\n")
    text = spice.run(deck, folder)
    return Log(text, f"{shown(folder)}/{name}.log")


def rewritten(candidate, folder):
    """Write the candidate's VCLK netlist into folder; (include line, Rewrite)."""
    result = clocknet.rewrite(candidate.text(), clock=candidate.pins["CLK"], top=candidate.subckt)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{result.name}.spice"
    path.write_text(result.text)
    return f'.include "{path.name}"', result


def instance(name, ports, wires, subckt):
    missing = [port for port in ports if port not in wires]
    if missing:
        raise BenchError(f"{subckt}: no net for port(s) {', '.join(missing)}")
    return f"x{name} {' '.join(wires[port] for port in ports)} {subckt}"


# ---------------------------------------------------------------- energy

@dataclasses.dataclass(frozen=True)
class EnergyPlan:
    """Times of the energy bench (s)."""

    first: float = FIRST
    period: float = PERIOD

    @property
    def window(self):  # MEASURED whole periods, from a quiet low phase
        start = self.first + SETTLE * self.period - self.period / 4
        return start, start + MEASURED * self.period

    @property
    def low(self):  # clock stopped low: after the last cycle's fall
        begin = self.first + (SETTLE + MEASURED) * self.period
        return begin, begin + 0.75 * self.period

    @property
    def stop_rise(self):  # one more rising edge, then the clock stays high
        return self.first + (SETTLE + MEASURED + 1) * self.period

    @property
    def high(self):
        begin = self.stop_rise + self.period / 2
        return begin, begin + self.period

    @property
    def stop(self):
        return self.high[1]

    def edges(self):
        return clock_edges(SETTLE + MEASURED, self.first, self.period) + [(self.stop_rise, 1)]

    def up_phases(self, points, slew=SLEW):
        """[(start, end)] of each measured cycle's rising edge start to its falling edge start."""
        ahead = lead(points, slew)
        return [(self.first + k * self.period - ahead, self.first + k * self.period + self.period / 2 - ahead)
                for k in range(SETTLE, SETTLE + MEASURED)]


def energy_states(candidate):
    """[(tag, {role: level or (level, [(time, rising)])})]: the stored states of the energy bench."""
    states = []
    for d in (0, 1):
        levels = {"D": d, "SI": d, "SE": 0}
        if "DE" in candidate.pins:
            states.append((f"d{d}de1", {**levels, "DE": 1}))
            # Drop DE while settling, so the flop holds by recirculation
            states.append((f"d{d}de0", {**levels, "DE": (1, [(FIRST + 1.6 * PERIOD, 0)])}))
        else:
            states.append((f"d{d}", levels))
    return states


def final(level):
    """A data pin's level over the measured window: a constant, or the last of its edges."""
    start, edges = level if isinstance(level, tuple) else (level, [])
    return int(edges[-1][1]) if edges else int(start)


def energy_deck(candidate, corner, points, folder, plan=EnergyPlan(), states=None):
    """(deck lines, control lines, states, Rewrite) of the energy bench of one candidate."""
    include, result = rewritten(candidate, folder)
    vdd = corner.vdd
    states = states or energy_states(candidate)
    lines = header(corner, [include], f"clock energy of {candidate.subckt}")
    (w0, w1), (l0, l1), (h0, h1) = plan.window, plan.low, plan.high
    clock = pwl(pwl_pairs(points, vdd, 0, plan.edges()))
    control = [f"tran {ENERGY_STEP / 5:.6g} {plan.stop:.12g} 0 {ENERGY_STEP:.6g}"]
    measures = []
    for tag, levels in states:
        wires = {"VGND": "0", "VNB": "0", "VPWR": f"vdd_{tag}", "VPB": f"vdd_{tag}", "VCLK": f"vclk_{tag}",
                 candidate.pins["CLK"]: f"clk_{tag}", candidate.pins["Q"]: f"q_{tag}"}
        lines += [f"* stored state {tag}", f"vdd_{tag} vdd_{tag} 0 {vdd:g}", f"vclk_{tag} vclk_{tag} 0 {vdd:g}",
                  f"vck_{tag} clk_{tag} 0 {clock}", f"cq_{tag} q_{tag} 0 {LOAD:.6g}",
                  f"bpw_{tag} pw_{tag} 0 v=-v(clk_{tag})*i(vck_{tag})"]
        sources = [f"vdd_{tag}", f"vclk_{tag}"]
        for role, level in levels.items():
            port = candidate.pins[role]
            wires[port] = f"{role.lower()}_{tag}"
            start, edges = level if isinstance(level, tuple) else (level, [])
            lines.append(f"v{role.lower()}_{tag} {wires[port]} 0 " +
                         (pwl(pwl_pairs(points, vdd, start, edges)) if edges else f"{vdd * start:g}"))
            if final(level):
                sources.append(f"v{role.lower()}_{tag}")
        lines.append(instance(tag, result.ports, wires, result.name))
        for source in sources:
            measures += [f".meas tran e_{source} INTEG i({source}) FROM={w0:.12g} TO={w1:.12g}",
                         f".meas tran lo_{source} AVG i({source}) FROM={l0:.12g} TO={l1:.12g}",
                         f".meas tran hi_{source} AVG i({source}) FROM={h0:.12g} TO={h1:.12g}"]
        for k, (u0, u1) in enumerate(plan.up_phases(points)):
            measures.append(f".meas tran qup{k}_{tag} INTEG i(vck_{tag}) FROM={u0:.12g} TO={u1:.12g}")
        measures += [f".meas tran ckhi_{tag} AVG i(vck_{tag}) FROM={h0:.12g} TO={h1:.12g}",
                     f".meas tran net_{tag} INTEG v(pw_{tag}) FROM={w0:.12g} TO={w1:.12g}",
                     f".meas tran qw_{tag} FIND v(q_{tag}) AT={w1:.12g}",
                     f".meas tran ql_{tag} FIND v(q_{tag}) AT={l1:.12g}",
                     f".meas tran qh_{tag} FIND v(q_{tag}) AT={h1:.12g}"]
    return lines + measures, control, [(tag, levels) for tag, levels in states], result


def window_length(log, name, start, end, step):
    """The span ngspice integrated over: its from= and to=, each within a time step of its window."""
    begun, ended = log.field(name, "from"), log.field(name, "to")
    if abs(begun - start) > step or abs(ended - end) > step:
        raise MeasureError(f"measure {name}: ngspice took {begun:.7g} s to {ended:.7g} s, not {start:.7g} s to {end:.7g} s")
    return ended - begun


def read_energy(log, corner, states, candidate, points, plan=EnergyPlan()):
    """{tag: figures} from the energy bench's log; every failed or missing measure raises."""
    vdd = corner.vdd
    found = {}
    w0, w1 = plan.window
    for tag, levels in states:
        stored = final(levels["D"])
        held = {name: log.value(name) for name in (f"qw_{tag}", f"ql_{tag}", f"qh_{tag}")}
        wrong = [f"Q = {q:.3g} V at {name}" for name, q in held.items()
                 if not (q > HIGH * vdd if stored else q < LOW * vdd)]
        if wrong:  # the flop does not hold the state: no figure for it
            found[tag] = {"flop_failure": f"does not store {stored}: {', '.join(wrong)}"}
            continue

        def energy(source, volts=vdd):
            """Energy per cycle the source gives over the window, less its leakage (J)."""
            name = f"e_{source}"
            length = window_length(log, name, w0, w1, ENERGY_STEP)
            given = -log.value(name) * volts
            leak = -(log.value(f"lo_{source}") + log.value(f"hi_{source}")) / 2 * volts * length
            return (given - leak) / MEASURED, -(log.value(f"lo_{source}") + log.value(f"hi_{source}")) / 2 * volts

        e_vdd, p_vdd = energy(f"vdd_{tag}")
        e_vclk, p_vclk = energy(f"vclk_{tag}")
        e_data = 0.0
        for role, level in levels.items():
            if final(level):
                e_data += energy(f"v{role.lower()}_{tag}")[0]
        charge = 0.0
        for k, (u0, u1) in enumerate(plan.up_phases(points)):
            name = f"qup{k}_{tag}"
            charge += -log.value(name) - (-log.value(f"ckhi_{tag}")) * window_length(log, name, u0, u1, ENERGY_STEP)
        if charge <= 0:
            raise MeasureError(f"{candidate.key} {tag}: the CLK pin drew {charge:.4g} C over its rising phases")
        e_pin = vdd * charge / MEASURED
        net = log.value(f"net_{tag}")
        window_length(log, f"net_{tag}", w0, w1, ENERGY_STEP)
        e_pin_net = (net - (-log.value(f"ckhi_{tag}")) * vdd * (w1 - w0) / 2) / MEASURED
        found[tag] = {"E_total_fj": (e_vdd + e_vclk + e_data + e_pin) * 1e15, "E_vclk_fj": e_vclk * 1e15,
                      "E_vdd_fj": e_vdd * 1e15, "E_data_fj": e_data * 1e15, "E_pin_fj": e_pin * 1e15,
                      "E_pin_net_fj": e_pin_net * 1e15, "C_pin_ff": charge / MEASURED / vdd * 1e15,
                      "leakage_vdd_nw": p_vdd * 1e9, "leakage_vclk_nw": p_vclk * 1e9}
    return found


def run_energy(candidate, corner, points, folder, states=None):
    lines, control, states, result = energy_deck(candidate, corner, points, folder, states=states)
    log = batch(folder, "energy", lines, control)
    per_state = read_energy(log, corner, states, candidate, points)
    inverters = [f"{i.input}->{i.output} ({len(i.nfets)}n {len(i.pfets)}p)" for i in result.inverters]
    failed = [f"{tag}: {state['flop_failure']}" for tag, state in per_state.items() if "flop_failure" in state]
    worst_tag = None if failed else max(per_state, key=lambda tag: per_state[tag]["E_total_fj"])
    by_enable = None
    if "DE" in candidate.pins and not failed:
        by_enable = {str(de): max(state["E_total_fj"] for tag, state in per_state.items() if tag.endswith(f"de{de}"))
                     for de in (1, 0)}
    return {"states": per_state, "worse_state": worst_tag,
            "E_total_worse_fj": per_state[worst_tag]["E_total_fj"] if worst_tag else None,
            "E_total_worse_by_de_fj": by_enable,
            "flop_failure": "; ".join(failed) or None, "clock_inverters": inverters,
            "clock_gates": clocknet.gate_counts(candidate.text(), candidate.pins["CLK"], top=candidate.subckt),
            "folder": shown(folder)}


# ---------------------------------------------------------------- bisection

@dataclasses.dataclass(frozen=True)
class Search:
    status: str  # "found", "none in window (never fails)", "none in window (always fails)"
    passing: float = None  # the last passing point
    failing: float = None  # the first failing point
    steps: int = 0

    @property
    def found(self):
        return self.status == "found"


def bisect(passes, start, stop, steps=BISECTION_STEPS):
    """The pass/fail boundary of passes(x) between start (expected to pass) and stop (to fail).

    The search moves from start towards stop: start < stop moves later, start > stop earlier. Both
    ends are tried first: if start fails, or stop passes, there is no boundary in the window and the
    result says so, with no number. Else steps halvings; the result holds the last passing and the
    first failing point, |stop - start| / 2^steps apart."""
    if steps < 1:
        raise ValueError("a bisection needs at least one step")
    if not passes(start):
        return Search("none in window (always fails)", None, start, 0)
    if passes(stop):
        return Search("none in window (never fails)", stop, None, 0)
    good, bad = start, stop
    for _ in range(steps):
        middle = (good + bad) / 2
        if passes(middle):
            good = middle
        else:
            bad = middle
    return Search("found", good, bad, steps)


# ---------------------------------------------------------------- timing (live ngspice)

class Live:
    """One ngspice process (-p, pipe mode) in its own folder, fed commands; one thread."""

    MARK = "grims-flopclock-done"

    def __init__(self, deck, folder):
        spice.pdk_root()
        self.folder = Path(folder)
        (self.folder / ".spiceinit").write_text(spice.SPICEINIT)
        env = dict(os.environ, OMP_NUM_THREADS="1")
        env.pop("SPICE_USERINIT_DIR", None)
        self.transcript = open(self.folder / (Path(deck).stem + ".log"), "w")
        self.process = subprocess.Popen(["ngspice", "-p", Path(deck).name], cwd=self.folder, env=env, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.where = f"{shown(self.folder)}/{Path(deck).stem}.log"
        self.send([])  # the deck loads

    def send(self, commands):
        """The output of commands, as a Log; SpiceError on a fatal line or an early exit."""
        self.process.stdin.write("\n".join(commands + [f"echo {self.MARK}"]) + "\n")
        self.process.stdin.flush()
        out = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.transcript.write("".join(out))
                raise spice.SpiceError(f"ngspice ended early (see {self.where}): {''.join(out)[-500:]}")
            if line.strip() == self.MARK:
                break
            if not re.match(r"\s*ngspice \d+ ->", line):  # the prompt echoing each command
                out.append(line)
        text = "".join(out)
        self.transcript.write(text)
        self.transcript.flush()
        if match := spice.FATAL.search(text):
            raise spice.SpiceError(f"ngspice: {match[0].strip()} (in {self.where})")
        return Log(text, self.where)

    def close(self):
        try:
            if self.process.poll() is None:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
        except OSError:  # ngspice has gone already
            pass
        self.process.wait()
        self.transcript.close()


@dataclasses.dataclass(frozen=True)
class TimingPlan:
    """Two rising clock edges: the first sets Q's old value, the second is tested."""

    first: float = FIRST
    period: float = PERIOD

    @property
    def edge(self):
        return self.first + self.period

    @property
    def stop(self):
        return self.edge + 0.95 * self.period

    @property
    def checks(self):  # Q's new value: end of the high phase, end of the cycle
        return self.edge + 0.45 * self.period, self.stop

    def data(self, kind, rising, offset):
        """(initial D level, [(50 % time, rising)]) of a test; offset is the tested data edge's 50 %
        time less the clock edge's. setup: D changes to its new value at the offset. hold: D holds the
        value to capture from mid low phase, then changes back at the offset (after the edge)."""
        middle = self.edge + offset
        if kind == "setup":
            return (0 if rising else 1), [(middle, rising)]
        early = self.first + 0.65 * self.period  # mid low phase of the first cycle
        return (1 if rising else 0), [(early, not rising), (middle, rising)]

    def expected(self, kind, rising):
        """(Q's old value, Q's new value)."""
        new = int(rising) if kind == "setup" else int(not rising)
        return 1 - new, new


def timing_deck(candidate, corner, points, folder, plan=TimingPlan()):
    vdd = corner.vdd
    lines = header(corner, [candidate.include(folder)], f"timing of {candidate.subckt}")
    pins = candidate.pins
    wires = {"VGND": "0", "VNB": "0", "VPWR": "vdd", "VPB": "vdd", pins["CLK"]: "clk", pins["D"]: "d",
             pins["SE"]: "se", pins["SI"]: "si", pins["Q"]: "q"}
    start, edges = plan.data("setup", 1, -NOMINAL_LEAD)
    lines += [f"vdd vdd 0 {vdd:g}", f"vck clk 0 {pwl(pwl_pairs(points, vdd, 0, clock_edges(2, plan.first, plan.period)))}",
              f"vd d 0 {pwl(pwl_pairs(points, vdd, start, edges))}", "vse se 0 0", "vsi si 0 0"]
    if "DE" in pins:
        wires[pins["DE"]] = "de"
        lines.append(f"vde de 0 {pwl([(0.0, vdd), (plan.stop, vdd)])}")
    lines += [instance("dut", ports_of(candidate), wires, candidate.subckt), f"cq q 0 {LOAD:.6g}"]
    return lines + [".end"]


def ports_of(candidate):
    every = clocknet.subckts(candidate.text())
    return every[candidate.subckt.lower()].ports


def point(live, corner, points, plan, kind, rising, offset):
    """One transient of a D search: {'pass', 'tcq', 'q'}."""
    start, edges = plan.data(kind, rising, offset)
    old, new = plan.expected(kind, rising)
    label = f"{kind} {'rise' if rising else 'fall'} at {offset * 1e12:.4g} ps"
    return trial(live, corner, points, plan, {"vd": pwl_pairs(points, corner.vdd, start, edges)}, old, new, label)


def trial(live, corner, points, plan, waves, old, new, label):
    """One transient with the PWL sources of waves {source: pairs} altered: {'pass', 'tcq', 'q'}. Q must be
    old before the tested edge and new at both checks. MeasureError when a measure that must work fails."""
    vdd = corner.vdd
    ahead = lead(points, SLEW)
    before = plan.edge - ahead
    check_high, check_end = plan.checks
    log = live.send([
        *(f"alter @{source}[pwl] = [ " + " ".join(f"{t:.12g} {v:.9g}" for t, v in pairs) + " ]"
          for source, pairs in waves.items()),
        f"tran {TIMING_STEP / 4:.6g} {plan.stop:.12g} 0 {TIMING_STEP:.6g}",
        f"meas tran qold FIND v(q) AT={before:.12g}",
        f"meas tran qhigh FIND v(q) AT={check_high:.12g}",
        f"meas tran qend FIND v(q) AT={check_end:.12g}",
        f"meas tran tcq TRIG v(clk) VAL={vdd / 2:.9g} TD={before:.12g} RISE=1 "
        f"TARG v(q) VAL={vdd / 2:.9g} TD={before:.12g} CROSS=1",
        f"meas tran qtop MAX v(q) FROM={before:.12g} TO={plan.stop:.12g}",
        f"meas tran qbottom MIN v(q) FROM={before:.12g} TO={plan.stop:.12g}",
        "destroy all"])
    return judged(log, vdd, old, new, label)


def judged(log, vdd, old, new, label):
    """The verdict of one timing transient's measures: {'pass', 'tcq', 'q', 'disturbance'}. When Q must
    keep its value there is no Q edge to time, so Q passes only if it stays within DISTURBANCE vdd of its
    rail from the clock edge to the end of the cycle (design review C2)."""
    def is_level(volts, level):
        return volts > HIGH * vdd if level else volts < LOW * vdd

    q_old = log.value("qold")
    if not is_level(q_old, old):
        raise MeasureError(f"{label}: Q = {q_old:.4g} V before the edge, not the old value {old}")
    levels = log.value("qhigh"), log.value("qend")
    correct = all(is_level(volts, new) for volts in levels)
    if new == old:
        top, bottom = log.value("qtop"), log.value("qbottom")
        if top < bottom:
            raise MeasureError(f"{label}: MAX of Q {top:.4g} V below its MIN {bottom:.4g} V")
        disturbance = max(abs(top - vdd * old), abs(bottom - vdd * old))
        return {"pass": correct and disturbance < DISTURBANCE * vdd, "tcq": None, "q": levels,
                "disturbance": disturbance}
    if "tcq" in log.failed:
        if correct:
            raise MeasureError(f"{label}: Q reached {new} with no crossing measured")
        return {"pass": False, "tcq": None, "q": levels}
    return {"pass": correct, "tcq": log.value("tcq"), "q": levels}


def nominal_clock_to_q(live, candidate, corner, points, plan, setting):
    """D's nominal CLK-to-Q (s) by D's level {1: D rising, 0: D falling}, with D NOMINAL_LEAD before the
    edge; FlopFailure when the flop does not capture D."""
    nominal = {}
    for rising in (1, 0):
        got = point(live, corner, points, plan, "setup", rising, -NOMINAL_LEAD)
        if not got["pass"]:
            raise FlopFailure(f"{candidate.key} at {corner.name}: does not capture D = {rising} {setting} "
                              f"(Q = {got['q'][0]:.3g} V, {got['q'][1]:.3g} V at the end of the high phase and of the cycle)")
        nominal[rising] = got["tcq"]
    return nominal


def counted_bisect(passes, start, stop, tried):
    """bisect(), checking that a search which found its edge ran exactly 2 + BISECTION_STEPS transients."""
    found = bisect(passes, start, stop)
    if found.found and len(tried) != 2 + BISECTION_STEPS:
        raise BenchError(f"the bisection ran {len(tried)} transients, not {2 + BISECTION_STEPS}")
    return found


def run_timing(candidate, corner, points, folder):
    """CLK-to-Q, setup and hold (data rising and falling) of one candidate at one corner."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "timing.cir"
    deck.write_text("\n".join(timing_deck(candidate, corner, points, folder)) + "\n")
    live = Live(deck, folder)
    plan = TimingPlan()
    runs = 0
    try:
        levels = nominal_clock_to_q(live, candidate, corner, points, plan, f"with data {NOMINAL_LEAD * 1e9:g} ns before the edge")
        nominal = {"rise": levels[1], "fall": levels[0]}
        runs += 2
        searches = {}
        for kind, start, stop in (("setup", -WINDOW, WINDOW), ("hold", WINDOW, -WINDOW)):
            for rising in (1, 0):
                q_edge = "rise" if plan.expected(kind, rising)[1] else "fall"
                limit = (1 + PUSH_OUT) * nominal[q_edge]
                tried = []

                def passes(offset):
                    got = point(live, corner, points, plan, kind, rising, offset)
                    ok = got["pass"] and got["tcq"] <= limit
                    tried.append([offset * 1e12, got["tcq"] * 1e12 if got["tcq"] is not None else None, ok])
                    return ok

                found = counted_bisect(passes, start, stop, tried)
                runs += len(tried)
                value = None
                if found.found:
                    value = -found.passing if kind == "setup" else found.passing
                searches[f"{kind}_{'rise' if rising else 'fall'}"] = {
                    "status": found.status, "ps": value * 1e12 if value is not None else None,
                    "resolution_ps": 2 * WINDOW / 2 ** BISECTION_STEPS * 1e12,
                    "q_edge": q_edge, "tcq_limit_ps": limit * 1e12, "points": tried}
    finally:
        live.close()
    return {"tcq_rise_ps": nominal["rise"] * 1e12, "tcq_fall_ps": nominal["fall"] * 1e12, "searches": searches,
            "transients": runs, "folder": shown(folder)}


# ---------------------------------------------------------------- enable setup and hold (live ngspice)


def enable_waves(points, vdd, plan, rising, value, offset):
    """{source: pairs} of one DE test. D is old (1 - value) at the first edge and value from mid low
    phase. A rising DE is dropped early in the first cycle and rises at the offset; a falling DE is high
    from the start and falls at the offset."""
    middle = plan.edge + offset
    d = pwl_pairs(points, vdd, 1 - value, [(plan.first + 0.65 * plan.period, value)])
    de = [(plan.first + ENABLE_DROP * plan.period, 0), (middle, 1)] if rising else [(middle, 0)]
    return {"vd": d, "vde": pwl_pairs(points, vdd, 1, de)}


def enable_outcome(kind, rising, value):
    """(Q's old value, Q's new value) of a DE test: setup sees the new DE level, hold the old one."""
    seen = int(rising) if kind == "setup" else int(not rising)
    return 1 - value, value if seen else 1 - value


def run_enable(candidate, corner, points, folder):
    """Setup and hold of DE, both edges, with D capturing 1 and 0: the study's bisection. A point
    passes when Q does what the DE level the search needs implies: a capture within the push-out limit
    of D's nominal CLK-to-Q, or a hold within DISTURBANCE vdd of Q's rail."""
    if "DE" not in candidate.pins:
        raise BenchError(f"{candidate.key} has no DE pin")
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "enable.cir"
    deck.write_text("\n".join(timing_deck(candidate, corner, points, folder)) + "\n")
    live = Live(deck, folder)
    plan = TimingPlan()
    runs = 0
    try:
        nominal = nominal_clock_to_q(live, candidate, corner, points, plan, "with DE high")
        runs += 2
        searches = {}
        for kind, start, stop in (("setup", -WINDOW, WINDOW), ("hold", WINDOW, -WINDOW)):
            for rising in (1, 0):
                for value in (1, 0):
                    old, new = enable_outcome(kind, rising, value)
                    limit = (1 + PUSH_OUT) * nominal[value]
                    label = f"DE {kind} {'rise' if rising else 'fall'}, D = {value}"
                    tried = []

                    def passes(offset):
                        waves = enable_waves(points, corner.vdd, plan, rising, value, offset)
                        got = trial(live, corner, points, plan, waves, old, new, f"{label} at {offset * 1e12:.4g} ps")
                        ok = got["pass"] and (new == old or got["tcq"] <= limit)
                        tried.append([offset * 1e12, got["tcq"] * 1e12 if got["tcq"] is not None else None, ok])
                        return ok

                    found = counted_bisect(passes, start, stop, tried)
                    runs += len(tried)
                    ps = None
                    if found.found:
                        ps = (-found.passing if kind == "setup" else found.passing) * 1e12
                    searches[f"{kind}_{'rise' if rising else 'fall'}_d{value}"] = {
                        "status": found.status, "ps": ps, "outcome": "capture" if new != old else "hold",
                        "tcq_limit_ps": limit * 1e12 if new != old else None, "points": tried}
    finally:
        live.close()
    worse = {}
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            pair = [searches[f"{kind}_{edge}_d{value}"] for value in (1, 0)]
            worse[f"{kind}_{edge}"] = max(s["ps"] for s in pair) if all(s["ps"] is not None for s in pair) else None
    return {"searches": searches, "worse_ps": worse, "tcq_nominal_ps": {str(k): v * 1e12 for k, v in nominal.items()},
            "transients": runs, "folder": shown(folder)}


# ---------------------------------------------------------------- chain

CHAIN_D = (0, 1, 0, 1, 0)  # D of the first flop at each rising edge


def run_chain(candidate, corner, points, folder):
    """Two like flops, Q1 -> D2, one clock: does the second capture the first's old value?"""
    return chain(candidate, candidate, "D", corner, points, folder)


def chain_to_drawn(candidate, corner, points, folder):
    """candidate -> grims12t_sdff_1 as drawn, through SI with SE high."""
    return chain(candidate, DRAWN, "SI", corner, points, folder)


def chain_from_drawn(candidate, corner, points, folder):
    """grims12t_sdff_1 as drawn -> candidate, through SI with SE high."""
    return chain(DRAWN, candidate, "SI", corner, points, folder)


def chain(first, second, path, corner, points, folder):
    """Q1 -> D2 (path "D", SE low) or Q1 -> SI2 (path "SI", SE high), one clock. On the scan path each
    flop's D carries the opposite of the value it must take, and DE is high, so a flop that takes D
    in place of SI fails the check."""
    vdd = corner.vdd
    edges = clock_edges(len(CHAIN_D))
    data, level = [], CHAIN_D[0]
    for k, value in enumerate(CHAIN_D[1:], 1):  # the input changes mid low phase before edge k
        if value != level:
            data.append((FIRST + (k - 1) * PERIOD + 0.75 * PERIOD, value))
            level = value
    includes = [first.include(folder)] + ([second.include(folder)] if second.source != first.source else [])
    title = f"shift chain of {first.subckt}" if first is second else f"shift chain {first.subckt} -> {second.subckt}"
    lines = header(corner, includes, f"{title} through {path}")
    lines += [f"vdd vdd 0 {vdd:g}", f"vck clk 0 {pwl(pwl_pairs(points, vdd, 0, edges))}",
              f"vd d1 0 {pwl(pwl_pairs(points, vdd, CHAIN_D[0], data))}", f"vse se 0 {vdd if path == 'SI' else 0:g}"]
    if path == "SI":
        # Drive D1 with the opposite of SI1, and D2 with SI1, which is the opposite of Q1's old value
        opposite = [(middle, 1 - value) for middle, value in data]
        lines.append(f"vdn dn1 0 {pwl(pwl_pairs(points, vdd, 1 - CHAIN_D[0], opposite))}")
        inputs = ({"SI": "d1", "D": "dn1"}, {"SI": "q1", "D": "d1"})
    elif path == "D":
        lines.append("vsi si 0 0")
        inputs = ({"D": "d1", "SI": "si"}, {"D": "q1", "SI": "si"})
    else:
        raise ValueError(f"a chain runs through D or SI, not {path!r}")
    for k, (candidate, fed, q) in enumerate(((first, inputs[0], "q1"), (second, inputs[1], "q2")), 1):
        pins = candidate.pins
        wires = {"VGND": "0", "VNB": "0", "VPWR": "vdd", "VPB": "vdd", pins["CLK"]: "clk", pins["SE"]: "se",
                 pins["Q"]: q, **{pins[role]: net for role, net in fed.items()}}
        if "DE" in pins:
            wires[pins["DE"]] = "vdd"
        lines.append(instance(f"f{k}", ports_of(candidate), wires, candidate.subckt))
    lines.append(f"cq q2 0 {LOAD:.6g}")  # q1 carries only the second flop's input: the fastest path
    for k in range(1, len(CHAIN_D)):
        for when, at in chain_checks(k):
            lines += [f".meas tran q2_{k}_{when} FIND v(q2) AT={at:.12g}", f".meas tran q1_{k}_{when} FIND v(q1) AT={at:.12g}"]
    stop = FIRST + len(CHAIN_D) * PERIOD
    log = batch(folder, "chain", lines, [f"tran {TIMING_STEP / 4:.6g} {stop:.12g} 0 {TIMING_STEP:.6g}"])
    wrong = chain_wrong(log, vdd)
    return {"pass": not wrong, "wrong": wrong, "edges": len(CHAIN_D) - 1, "path": path,
            "flops": [first.key, second.key], "folder": shown(folder)}


def chain_checks(k):
    """(name, time) of the checks after edge k: the end of the high phase and of the cycle."""
    return ("high", FIRST + k * PERIOD + 0.45 * PERIOD), ("end", FIRST + (k + 1) * PERIOD - 0.05 * PERIOD)


def chain_wrong(log, vdd):
    """Each check of a chain's log at which a flop does not hold its value, as a line."""
    wrong = []
    for k in range(1, len(CHAIN_D)):
        for when, _ in chain_checks(k):
            for flop, want in (("q1", CHAIN_D[k]), ("q2", CHAIN_D[k - 1])):
                volts = log.value(f"{flop}_{k}_{when}")
                if not (volts > HIGH * vdd if want else volts < LOW * vdd):
                    wrong.append(f"{flop} = {volts:.3g} V after edge {k} ({when}), expected {want}")
    return wrong


# ---------------------------------------------------------------- recirculation

def run_recirculation(candidate, corner, points, folder, cycles=RECIRCULATED):
    """Q held by the enable mux: DE and SE low for cycles clock cycles while D toggles at every rising
    clock edge, one copy storing 0 and one storing 1. Q must stay within DISTURBANCE vdd of its rail."""
    if "DE" not in candidate.pins:
        raise BenchError(f"{candidate.key} has no DE pin")
    vdd = corner.vdd
    pins = candidate.pins
    drop = FIRST + ENABLE_DROP * PERIOD
    begin = drop - lead(points, SLEW)
    stop = FIRST + (cycles + 0.95) * PERIOD
    lines = header(corner, [candidate.include(folder)], f"recirculation of {candidate.subckt}")
    lines += [f"vdd vdd 0 {vdd:g}", f"vck clk 0 {pwl(pwl_pairs(points, vdd, 0, clock_edges(cycles + 1)))}",
              "vse se 0 0", "vsi si 0 0", f"vde de 0 {pwl(pwl_pairs(points, vdd, 1, [(drop, 0)]))}"]
    for value in (0, 1):
        # Load the value at the first edge, then toggle D with every later rising clock edge
        toggles = [(FIRST + k * PERIOD, (1 - value) if k % 2 else value) for k in range(1, cycles + 1)]
        lines.append(f"vd{value} d{value} 0 {pwl(pwl_pairs(points, vdd, value, toggles))}")
        wires = {"VGND": "0", "VNB": "0", "VPWR": "vdd", "VPB": "vdd", pins["CLK"]: "clk", pins["D"]: f"d{value}",
                 pins["SE"]: "se", pins["SI"]: "si", pins["DE"]: "de", pins["Q"]: f"q{value}"}
        lines += [instance(f"f{value}", ports_of(candidate), wires, candidate.subckt), f"cq{value} q{value} 0 {LOAD:.6g}",
                  f".meas tran top{value} MAX v(q{value}) FROM={begin:.12g} TO={stop:.12g}",
                  f".meas tran bottom{value} MIN v(q{value}) FROM={begin:.12g} TO={stop:.12g}",
                  f".meas tran start{value} FIND v(q{value}) AT={begin:.12g}"]
    log = batch(folder, "recirculation", lines, [f"tran {TIMING_STEP / 4:.6g} {stop:.12g} 0 {TIMING_STEP:.6g}"])
    return {**recirculation_verdict(log, vdd, cycles), "folder": shown(folder)}


def recirculation_verdict(log, vdd, cycles):
    """{'pass', 'wrong', 'cycles', 'stored': {value: figures}} from the recirculation bench's log."""
    if not isinstance(cycles, int) or cycles < LEAST_RECIRCULATED:
        raise BenchError(f"recirculation over {cycles!r} cycles; at least {LEAST_RECIRCULATED} are needed")
    wrong, stored = [], {}
    for value in (0, 1):
        rail = vdd * value
        start, top, bottom = (log.value(f"{name}{value}") for name in ("start", "top", "bottom"))
        if top < bottom:
            raise MeasureError(f"recirculation, Q = {value}: MAX {top:.4g} V below MIN {bottom:.4g} V")
        if not (start > HIGH * vdd if value else start < LOW * vdd):
            wrong.append(f"Q = {start:.3g} V when DE falls, not the loaded value {value}")
        disturbance = max(abs(top - rail), abs(bottom - rail))
        if disturbance > DISTURBANCE * vdd:
            wrong.append(f"Q = {value}: Q left its rail by {disturbance * 1e3:.1f} mV, more than "
                         f"{DISTURBANCE * vdd * 1e3:.0f} mV")
        stored[str(value)] = {"disturbance_mv": disturbance * 1e3, "max_v": top, "min_v": bottom,
                              "limit_mv": DISTURBANCE * vdd * 1e3}
    return {"pass": not wrong, "wrong": wrong, "cycles": cycles, "stored": stored}


# ---------------------------------------------------------------- driver and projection

CELL_H_UM = 4.08  # the 12-track row height
COLUMN_FLOPS = 16
# Price the column wire as met2 over met1 at its least width, from Magic's sky130A.tech (metal2->metal1
# defaultoverlap 133.86 aF/um2, defaultsideoverlap 67.05 aF/um per edge).
MET2_WIDTH_UM = 0.14
WIRE_AF_PER_UM = 133.86 * MET2_WIDTH_UM + 2 * 67.05
# Bound it below by the kit's tech LEF over substrate (met2 CPERSQDIST 16.9423e-6 pF/um2, EDGECAPACITANCE
# 37.759e-6 pF/um).
WIRE_LOW_AF_PER_UM = 16.9423 * MET2_WIDTH_UM + 2 * 37.759
# Estimate the twin's leaf nets. Its 16 sdfxtp_1 (9.66 x 2.72 um) and 16 sedfxtp_1 (13.34 x 2.72 um) sit at
# 70 % density, and each of two leaves spans half the area with a Steiner length of 0.7 sqrt(n A).
TWIN_DENSITY = 0.70
TWIN_AREA_UM2 = 16 * (9.66 * 2.72 + 13.34 * 2.72) / TWIN_DENSITY
TWIN_LEAVES = 2
STEINER = 0.7


def twin_leaf_um():
    sinks = 32 / TWIN_LEAVES
    return STEINER * math.sqrt(sinks * TWIN_AREA_UM2 / TWIN_LEAVES)


def run_driver(corner, points, loads, folder):
    """{tag: own energy per cycle (fJ)} of clkbuf_4 on each capacitor in loads {tag: F}."""
    vdd = corner.vdd
    plan = EnergyPlan()
    (w0, w1), (l0, l1), (h0, h1) = plan.window, plan.low, plan.high
    clock = pwl(pwl_pairs(points, vdd, 0, plan.edges()))
    lines = header(corner, [f'.include "{KIT_SPICE}"'], f"{DRIVER} on column loads")
    measures = []
    for tag, farads in loads.items():
        lines += [f"vdd_{tag} vdd_{tag} 0 {vdd:g}", f"vin_{tag} in_{tag} 0 {clock}",
                  f"x{tag} in_{tag} 0 0 vdd_{tag} vdd_{tag} out_{tag} {DRIVER}", f"cl_{tag} out_{tag} 0 {farads:.9g}"]
        measures += [f".meas tran e_{tag} INTEG i(vdd_{tag}) FROM={w0:.12g} TO={w1:.12g}",
                     f".meas tran lo_{tag} AVG i(vdd_{tag}) FROM={l0:.12g} TO={l1:.12g}",
                     f".meas tran hi_{tag} AVG i(vdd_{tag}) FROM={h0:.12g} TO={h1:.12g}",
                     f".meas tran sl_{tag} TRIG v(out_{tag}) VAL={0.2 * vdd:.9g} TD={w0:.12g} RISE=1 "
                     f"TARG v(out_{tag}) VAL={0.8 * vdd:.9g} TD={w0:.12g} RISE=1"]
        measures += [f".meas tran qin{k}_{tag} INTEG i(vin_{tag}) FROM={u0:.12g} TO={u1:.12g}"
                     for k, (u0, u1) in enumerate(plan.up_phases(points))]
    log = batch(folder, "driver", lines + measures, [f"tran {ENERGY_STEP / 5:.6g} {plan.stop:.12g} 0 {ENERGY_STEP:.6g}"])
    found = {}
    for tag, farads in loads.items():
        length = window_length(log, f"e_{tag}", w0, w1, ENERGY_STEP)
        leak = -(log.value(f"lo_{tag}") + log.value(f"hi_{tag}")) / 2 * vdd
        supplied = (-log.value(f"e_{tag}") * vdd - leak * length) / MEASURED
        own = supplied - farads * vdd ** 2
        pin = sum(-log.value(f"qin{k}_{tag}") for k in range(MEASURED)) * vdd / MEASURED
        found[tag] = {"load_ff": farads * 1e15, "supplied_fj": supplied * 1e15, "own_fj": own * 1e15,
                      "input_pin_fj": pin * 1e15, "out_slew_ps": log.value(f"sl_{tag}") * 1e12}
    return found


def projection(energy, driver, vdd):
    """The block ratio at tt, ours over the twin, for each of our candidates, and its sensitivity to the
    wire figures (each driver's own energy held at its simulated value)."""
    column_um = COLUMN_FLOPS * CELL_H_UM
    leaf_um = twin_leaf_um()
    twin_flops = COLUMN_FLOPS * (energy["sedff"] + energy["kit"])

    def ratios(key, wire_af, leaf_scale=1.0):
        """(ours, twin, ratio) in fJ for one wire figure (aF/um) and one scale of the twin's wire."""
        ours_wire = column_um * wire_af * 1e-18 * vdd ** 2 * 1e15
        twin_wire = leaf_um * leaf_scale * wire_af * 1e-18 * vdd ** 2 * 1e15
        ours = 2 * COLUMN_FLOPS * energy[key] + 2 * (driver[key]["own_fj"] + driver[key]["input_pin_fj"] + ours_wire)
        twin = twin_flops + TWIN_LEAVES * (driver["twin"]["own_fj"] + driver["twin"]["input_pin_fj"] + twin_wire)
        return ours, twin, ours / twin

    found = {"column_um": column_um, "column_ff": column_um * WIRE_AF_PER_UM * 1e-3, "twin_leaf_um": leaf_um,
             "twin_leaf_ff": leaf_um * WIRE_AF_PER_UM * 1e-3, "wire_af_per_um": WIRE_AF_PER_UM,
             "wire_low_af_per_um": WIRE_LOW_AF_PER_UM, "twin_flops_fj": twin_flops, "ours": {}}
    ours_keys = [key for key in driver if key != "twin"]
    found["twin_fj"] = ratios(ours_keys[0], WIRE_AF_PER_UM)[1]
    found["twin_tree_fj"] = found["twin_fj"] - twin_flops
    for key in ours_keys:
        ours, twin, ratio = ratios(key, WIRE_AF_PER_UM)
        flops = 2 * COLUMN_FLOPS * energy[key]
        found["ours"][key] = {
            "flops_fj": flops, "columns_fj": ours - flops, "total_fj": ours, "ratio": ratio,
            "ratio_flops_only": flops / twin_flops,
            "ratio_wire_low": ratios(key, WIRE_LOW_AF_PER_UM)[2],
            "ratio_twin_wire_half": ratios(key, WIRE_AF_PER_UM, 0.5)[2],
            "ratio_twin_wire_double": ratios(key, WIRE_AF_PER_UM, 2.0)[2]}
    return found


# ---------------------------------------------------------------- the study

def attempt(job, *args):
    """job(*args), or {'error': ...} / {'flop_failure': ...} when it fails: one failure stops no other bench."""
    try:
        return job(*args)
    except FlopFailure as failure:
        return {"flop_failure": str(failure)}
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        return {"error": f"{type(error).__name__}: {error}"}


def failures(results):
    """Every error, flop failure and failed check of the results, as lines."""
    lines = []
    for name, found in results["corners"].items():
        for key, benches in found.items():
            for bench, value in benches.items():
                if isinstance(value, dict):
                    for kind in ("error", "flop_failure"):
                        if value.get(kind):
                            lines.append(f"{name} {key} {bench}: {kind.replace('_', ' ')}: {value[kind]}")
                    if value.get("pass") is False and not (value.get("error") or value.get("flop_failure")):
                        lines.append(f"{name} {key} {bench}: fails: {'; '.join(value.get('wrong') or ['no reason given'])}")
    if results.get("projection", {}).get("error"):
        lines.append(f"projection: {results['projection']['error']}")
    return lines


def write_early(path, found, facts):
    """One line per flop (K, kit): its tt clock energy, as soon as both exist."""
    lines = []
    for key in ("K", "kit"):
        energy = found[key]["energy"]
        if energy.get("E_total_worse_fj") is None:
            lines.append(f"{key} {CORNERS[0]}: no figure: {energy.get('error') or energy.get('flop_failure')}\n")
            continue
        worse = energy["states"][energy["worse_state"]]
        lines.append(f"{key} {CORNERS[0]}: E_total {energy['E_total_worse_fj']:.2f} fJ per cycle (worse of D = 0 and 1: "
                     f"{energy['worse_state']}), E_vclk {worse['E_vclk_fj']:.2f} fJ, E_pin {worse['E_pin_fj']:.2f} fJ; "
                     f"{facts['command'].strip()}, {facts['date']}, {facts['commit']}\n")
    path.write_text("".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m grims.study.flopclock",
        description="Flop clock-scheme study: the grims12t_sdff_1 candidates against the kit's sdfxtp_1, and "
                    "grims12t_sedff_1 (E) against sedfxtp_1, at tt and ss (clock energy, CLK-to-Q, setup and hold, "
                    "shift chain, block projection; for E also recirculation, scan chains with grims12t_sdff_1 and "
                    "DE setup and hold). Needs build/char/waveform.json. Writes build/flopclock/results.json and "
                    "early.txt and prints a table; the exit status is 1 on any failure. Method: doc/study/flop-clock.md.")
    parser.add_argument("--jobs", type=int, default=min(8, os.cpu_count() or 1), help="ngspice processes at once")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="corners (default: both)")
    parser.add_argument("--flop", action="append", choices=[*CANDIDATES, *ENABLE_FLOPS, DRAWN.key],
                        help="flops to run (default: all); the projection needs all of them")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    began = time.monotonic()
    try:
        facts = run_facts()
        points = read_waveform(ROOT / "build/char/waveform.json")
        corners = {name: corner_data.corner(name) for name in (args.corner or CORNERS)}
    except (OSError, ValueError, RuntimeError) as error:
        print(f"grims.study.flopclock: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    every = {**CANDIDATES, **ENABLE_FLOPS, DRAWN.key: DRAWN}
    flops = {key: every[key] for key in every if not args.flop or key in args.flop}
    OUT.mkdir(parents=True, exist_ok=True)
    early = OUT / "early.txt"
    early.unlink(missing_ok=True)
    results = {"run": facts, "settings": settings(),
               "candidates": {c.key: {"subckt": c.subckt, "source": c.source, "about": c.about}
                              for c in {**flops, DRAWN.key: DRAWN}.values()},
               "corners": {name: {} for name in corners}}
    lock = threading.Lock()
    tt = CORNERS[0]
    order = sorted(corners, key=lambda name: name != tt)  # tt first

    def store(name, key, bench, count):
        def done(future):
            with lock:
                results["corners"][name].setdefault(key, {})[bench] = future.result()
                finished.append(bench)
                print(f"grims.study.flopclock: [{len(finished)}/{count}] {name} {key} {bench} "
                      f"({time.monotonic() - began:.0f} s)", file=sys.stderr, flush=True)
                have = results["corners"][name]
                if name == tt and bench == "energy" and all("energy" in have.get(k, {}) for k in ("K", "kit")) \
                        and not early.exists():
                    write_early(early, have, facts)
        return done

    finished = []
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        jobs = []
        first = [key for key in ("K", "kit") if key in flops]
        for name in order:  # energy first, K and the kit first
            for key in (*first, *(k for k in flops if k not in first)):
                jobs.append((name, key, "energy", run_energy, flops[key]))
        for name in order:
            for key in flops:
                jobs.append((name, key, "timing", run_timing, flops[key]))
                jobs.append((name, key, "chain", run_chain, flops[key]))
            if "E" in flops:
                jobs += [(name, "E", "recirculation", run_recirculation, ENABLED),
                         (name, "E", "chain_to_sdff", chain_to_drawn, ENABLED),
                         (name, "E", "chain_from_sdff", chain_from_drawn, ENABLED)]
                if name == tt:
                    jobs.append((name, "E", "enable", run_enable, ENABLED))
        futures = []
        for name, key, bench, job, candidate in jobs:
            future = pool.submit(attempt, job, candidate, corners[name], points, OUT / name / f"{bench}_{key}")
            future.add_done_callback(store(name, key, bench, len(jobs)))
            futures.append(future)
        concurrent.futures.wait(futures)
    for name, found in results["corners"].items():
        for key in flops:
            timing = found[key]["timing"]
            race = hold_race(timing) if "searches" in timing else {"margin_ps": None, "bound": None}
            ok, reason = hold_race_verdict(race)
            found[key]["hold_race"] = {**race, "pass": ok, "wrong": [reason] if reason else []}
    if tt in corners and all(key in flops for key in (*CANDIDATES, "sedff")):
        results["projection"] = attempt(project, results["corners"][tt], corners[tt], points)
    results["failures"] = failures(results)
    results["seconds"] = round(time.monotonic() - began, 1)
    (OUT / "results.json").write_text(json.dumps(results, indent=1) + "\n")
    print(table(results))
    for line in results["failures"]:
        print(f"grims.study.flopclock: {line}", file=sys.stderr)
    return 1 if results["failures"] else 0


def project(found, corner, points):
    """The driver bench and the block projection at tt, from the energy benches' figures."""
    energy = {}
    for key in (*CANDIDATES, "sedff"):
        if found[key]["energy"].get("E_total_worse_fj") is None:
            raise BenchError(f"no tt clock energy of {key}, so no projection")
        energy[key] = found[key]["energy"]["E_total_worse_fj"]
    # Take the twin's cheaper sedff case
    sed = found["sedff"]["energy"]["states"]
    energy["sedff"] = min(max(sed[f"d{d}de{de}"]["E_total_fj"] for d in (0, 1)) for de in (0, 1))
    pins = {key: max(state["C_pin_ff"] for state in found[key]["energy"]["states"].values()) * 1e-15
            for key in (*CANDIDATES, "sedff")}
    column_f = COLUMN_FLOPS * CELL_H_UM * WIRE_AF_PER_UM * 1e-18
    leaf_f = twin_leaf_um() * WIRE_AF_PER_UM * 1e-18
    loads = {key: COLUMN_FLOPS * pins[key] + column_f for key in CANDIDATES if key != "kit"}
    loads["twin"] = COLUMN_FLOPS / TWIN_LEAVES * (pins["kit"] + pins["sedff"]) + leaf_f
    driver = run_driver(corner, points, loads, OUT / corner.name / "driver")
    return {**projection(energy, driver, corner.vdd), "driver": driver, "sedff_E_total_fj": energy["sedff"],
            "pins_ff": {key: value * 1e15 for key, value in pins.items()}}


def settings():
    return {"period_ns": PERIOD * 1e9, "settle_cycles": SETTLE, "measured_cycles": MEASURED, "slew_ps": SLEW * 1e12,
            "load_ff": LOAD * 1e15, "window_ps": WINDOW * 1e12, "bisection_steps": BISECTION_STEPS,
            "push_out": PUSH_OUT, "energy_max_step_ps": ENERGY_STEP * 1e12, "timing_max_step_ps": TIMING_STEP * 1e12}


def hold_race(timing):
    """min CLK-to-Q less the worse hold time; a bound when a hold search found no boundary."""
    tcq = min(timing["tcq_rise_ps"], timing["tcq_fall_ps"])
    holds = [timing["searches"][f"hold_{edge}"] for edge in ("rise", "fall")]
    if all(hold["ps"] is not None for hold in holds):
        return {"margin_ps": tcq - max(hold["ps"] for hold in holds), "bound": None}
    if any(hold["status"].endswith("(always fails)") for hold in holds):
        return {"margin_ps": None, "bound": f"< {tcq - WINDOW * 1e12:.1f} ps (hold above +{WINDOW * 1e12:g} ps)"}
    known = [hold["ps"] for hold in holds if hold["ps"] is not None]
    if known:
        return {"margin_ps": tcq - max(known), "bound": None}
    return {"margin_ps": None, "bound": f"> {tcq + WINDOW * 1e12:.1f} ps (hold below -{WINDOW * 1e12:g} ps)"}


def hold_race_verdict(race):
    """(pass, reason) of a hold-race margin: it must be a finite number above zero, or a bound above zero."""
    margin, bound = race.get("margin_ps"), race.get("bound")
    if margin is not None:
        if not isinstance(margin, (int, float)) or not math.isfinite(margin):
            return False, f"margin {margin!r} is no number"
        return (True, None) if margin > 0 else (False, f"margin {margin:.1f} ps is not positive")
    if isinstance(bound, str) and (match := re.fullmatch(r"> (-?\d+(?:\.\d+)?) ps \(.*\)", bound)):
        return (True, None) if float(match[1]) > 0 else (False, f"margin {bound}")
    return False, f"no margin ({bound or 'no hold time'})"


def figure(value, digits=1):
    return "-" if value is None else f"{value:.{digits}f}"


def ratio(found, key):
    """E_total (worse state) of key over its kit flop's, at one corner; None when either is missing."""
    ours, kit = (found.get(k, {}).get("energy", {}).get("E_total_worse_fj") for k in (key, REFERENCE.get(key, "kit")))
    return ours / kit if ours is not None and kit else None


def stored_energy(states, d):
    """E_total with d stored: the worse of DE high and low where the flop has DE."""
    values = [state.get("E_total_fj") for tag, state in states.items() if re.fullmatch(rf"d{d}(de[01])?", tag)]
    return max(values) if values and None not in values else None


def table(results):
    """The figures, one row per candidate and corner; '-' where a bench gave no figure."""
    rows = [("corner", "flop", "E_tot D0", "E_tot D1", "worse", "ratio", "E_vclk", "E_pin", "tcq r/f",
             "setup r/f", "hold r/f", "hold-race", "chain")]
    for name, found in results["corners"].items():
        for key in (k for k in (*CANDIDATES, DRAWN.key, *ENABLE_FLOPS) if k in found):
            e, t, chain = (found.get(key, {}).get(bench, {}) for bench in ("energy", "timing", "chain"))
            states = e.get("states", {})
            worse = states.get(e.get("worse_state"), {})
            race = found.get(key, {}).get("hold_race", {})
            searches = t.get("searches", {})
            rows.append((name, key, *(figure(stored_energy(states, d), 2) for d in (0, 1)),
                         figure(e.get("E_total_worse_fj"), 2), figure(ratio(found, key), 3),
                         figure(worse.get("E_vclk_fj"), 2), figure(worse.get("E_pin_fj"), 2),
                         f"{figure(t.get('tcq_rise_ps'))}/{figure(t.get('tcq_fall_ps'))}",
                         *("/".join(shown_search(searches[f"{kind}_{edge}"]) if searches else "-" for edge in ("rise", "fall"))
                           for kind in ("setup", "hold")),
                         figure(race.get("margin_ps")) if race.get("margin_ps") is not None else (race.get("bound") or "-"),
                         {True: "pass", False: "FAIL"}.get(chain.get("pass"), "-")))
    widths = [max(len(str(row[i])) for row in rows) for i in range(len(rows[0]))]
    lines = ["  ".join(str(cell).rjust(width) for cell, width in zip(row, widths)) for row in rows]
    lines.insert(1, "energies in fJ per cycle, ratio = E_total worse / the kit's (sdfxtp_1, or sedfxtp_1 for E), "
                    "times in ps")
    lines += enable_lines(results)
    p = results.get("projection", {})
    if "ours" in p:
        lines.append(f"projection at tt: twin {p['twin_fj']:.0f} fJ per cycle; " + "; ".join(
            f"{key} {ours['total_fj']:.0f} fJ, block ratio {ours['ratio']:.3f}" for key, ours in p["ours"].items()))
    lines.append(f"run: {results['run']['command'].strip()}, {results['run']['date']}, {results['run']['commit']}, "
                 f"{results['seconds']} s")
    return "\n".join(lines)


def enable_lines(results):
    """E's own checks, one line each."""
    lines = []
    for name, found in results["corners"].items():
        benches = found.get("E", {})
        if not benches:
            continue
        energy = benches.get("energy", {}).get("E_total_worse_by_de_fj")
        if energy:
            lines.append(f"{name} E: E_total worse with DE high {energy['1']:.2f} fJ, DE low {energy['0']:.2f} fJ")
        held = benches.get("recirculation", {})
        if "stored" in held:
            lines.append(f"{name} E recirculation over {held['cycles']} cycles: " + ", ".join(
                f"Q = {value} moved {figures['disturbance_mv']:.1f} mV" for value, figures in held["stored"].items())
                + f" (limit {held['stored']['0']['limit_mv']:.0f} mV): {'pass' if held['pass'] else 'FAIL'}")
        for bench, path in (("chain_to_sdff", "E -> sdff_1"), ("chain_from_sdff", "sdff_1 -> E")):
            if bench in benches:
                lines.append(f"{name} chain {path} through SI: "
                             f"{ {True: 'pass', False: 'FAIL'}.get(benches[bench].get('pass'), '-') }")
        enable = benches.get("enable", {})
        if "worse_ps" in enable:
            lines.append(f"{name} E DE setup rise/fall " + "/".join(figure(enable["worse_ps"][f"setup_{edge}"])
                                                                   for edge in ("rise", "fall"))
                         + " ps, hold rise/fall " + "/".join(figure(enable["worse_ps"][f"hold_{edge}"])
                                                            for edge in ("rise", "fall"))
                         + " ps (worse of D = 1 and 0)")
    return lines


def shown_search(search):
    return f"{search['ps']:.1f}" if search["ps"] is not None else search["status"]


if __name__ == "__main__":
    sys.exit(main())
