"""Lab bench on grims12t_inv_1."""

import argparse
import bisect
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from grims.char import spice
from grims.netlist import spice_number, spice_statements

ROOT = Path(__file__).resolve().parents[2]
CELL = "grims12t_inv_1"
INPUT_PIN, OUTPUT_PIN = "A", "Y"
CAP_CELLS = ["grims12t_inv_1", "grims12t_tap_1"]
LABEXT_DIR = "build/labext"            # the lab's extraction (tech/labext.tcl)
SIGNOFF_EXTRACTED_DIR = "build/extracted"  # signoff extract, for a cell not in $SIGNOFF_NETLIST
LIBERTY = "views/lib/grims12t__{corner}.lib"
WAVEFORM = "build/char/waveform.json"

SLEW_IN_PS = 40.0         # D_in edges, 20-80 %
PERIOD_NS = 4.0           # D_in high half, low half
FIRST_EDGE_NS = 0.5       # D_in's first rise, at 50 %
SETTLE_CYCLES = 1         # cycles before the measured ones
MEASURED_CYCLES = 2       # whole cycles averaged for power; delays from the first of them
TSTEP_PS = 1.0            # .tran step and maximum step
NGSPICE_TIMEOUT_S = 600

SPICEINIT = spice.SPICEINIT  # the characteriser's: one thread, the kit's settings
MEASURES = ["t_hl", "t_lh", "slew_d_rise", "slew_d_fall", "avgpwr"]
# The Liberty thresholds this bench measures at (percent of supply).
DELAY_PCT = 50.0
SLEW_LOW_PCT, SLEW_HIGH_PCT = 20.0, 80.0


class BenchError(Exception):
    """The bench cannot give a figure."""


# ---------------------------------------------------------------- netlists

def _subckt_statements(path, subckt):
    """Statements of .subckt SUBCKT in PATH, or of the whole file when subckt is None."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no netlist {path}")
    try:
        statements = [stmt for _, stmt in spice_statements(path)]
    except ValueError as err:
        raise BenchError(str(err)) from None
    if subckt is None:
        return statements
    inside, body, found = False, [], False
    for stmt in statements:
        words = stmt.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            inside, found = True, True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            body.append(stmt)
    if not found:
        raise BenchError(f"{path}: no .subckt {subckt}")
    return body


def _capacitors(path, subckt):
    """(node 1, node 2, farads) of each C element."""
    caps = []
    for stmt in _subckt_statements(path, subckt):
        if stmt[0].upper() != "C":
            continue
        words = stmt.split()
        if len(words) < 4:
            raise BenchError(f"{path}: capacitor with no value: {stmt[:60]}")
        value = words[3]
        if "=" in value:   # C1 a b c=1f
            key, _, value = value.partition("=")
            if key.lower() not in ("c", "value"):
                raise BenchError(f"{path}: capacitor with no value: {stmt[:60]}")
        try:
            farads = spice_number(value)
        except ValueError:
            raise BenchError(f"{path}: capacitor value is not a number: {stmt[:60]}") from None
        caps.append((words[1], words[2], farads))
    return caps


def capacitance_sum(path, subckt=None):
    """Sum of all C elements (F) of .subckt SUBCKT in PATH (the whole file when None)."""
    return sum(c for _, _, c in _capacitors(path, subckt))


def net_capacitance(path, subckt, net):
    """Sum (F) of the C elements with one terminal on NET and the other elsewhere."""
    net = net.lower()
    return sum(c for a, b, c in _capacitors(path, subckt)
               if (a.lower() == net) != (b.lower() == net))


def subckt_ports(path, subckt):
    """Ports of .subckt SUBCKT in PATH."""
    for _, stmt in spice_statements(path):
        words = stmt.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            return [w for w in words[2:] if "=" not in w]
    raise BenchError(f"{path}: no .subckt {subckt}")


# ---------------------------------------------------------------- input edge

STRAIGHT_RAMP = [(0.0, 0.0), (1.0 / 0.6, 1.0)]   # 20-80 % span = 1


def _time_at(shape, share):
    """Time at which a rising shape first reaches SHARE (linear between points)."""
    for (t0, s0), (t1, s1) in zip(shape, shape[1:]):
        if s0 <= share <= s1 and s1 > s0:
            return t0 + (share - s0) / (s1 - s0) * (t1 - t0)
    raise BenchError(f"input edge never reaches {share}")


def read_waveform(path):
    """[(time, share)] of a rising edge, share 0..1 non-decreasing, t(0.8) - t(0.2) = 1.
    The file holds the list, or an object whose "points" is the list (grims.char.waveform)."""
    try:
        points = json.loads(Path(path).read_text())
        if isinstance(points, dict):
            points = points["points"]
        shape = [(float(t), float(s)) for t, s in points]
    except (OSError, ValueError, TypeError, KeyError) as err:
        raise BenchError(f"{path}: not a list of [time, share] points ({err})") from None
    if len(shape) < 2:
        raise BenchError(f"{path}: fewer than 2 points")
    if not all(math.isfinite(t) and math.isfinite(s) and 0.0 <= s <= 1.0 for t, s in shape):
        raise BenchError(f"{path}: a share outside 0..1 or a number not finite")
    if any(t1 <= t0 or s1 < s0 for (t0, s0), (t1, s1) in zip(shape, shape[1:])):
        raise BenchError(f"{path}: times not increasing or shares decreasing")
    if shape[0][1] != 0.0 or shape[-1][1] != 1.0:
        raise BenchError(f"{path}: the edge does not run from share 0 to 1")
    span = _time_at(shape, 0.8) - _time_at(shape, 0.2)
    if abs(span - 1.0) > 1e-3:
        raise BenchError(f"{path}: t(0.8) - t(0.2) = {span:g}, not 1")
    return shape


def input_edge(root=ROOT):
    """(shape, words for the log): the characteriser's edge, or the straight ramp until it exists."""
    path = Path(root) / WAVEFORM
    if path.exists():
        return read_waveform(path), f"{WAVEFORM}"
    return STRAIGHT_RAMP, f"straight ramp ({WAVEFORM} absent)"


def pwl_points(shape, slew_s, vdd, edges):
    """[(s, V)] of a signal starting low; edges is [(50 % time in s, rising)], in order."""
    t50 = _time_at(shape, 0.5)
    points = [(0.0, 0.0)]
    for time, rising in edges:
        for tau, share in shape:
            t = time + (tau - t50) * slew_s
            if t <= points[-1][0]:
                raise BenchError(f"input edges overlap or start before 0 s at {time:.3e} s")
            points.append((t, vdd * (share if rising else 1.0 - share)))
    return points


# ---------------------------------------------------------------- deck and ngspice

def edge_times():
    """[(50 % time in s, rising)] of D_in: one rise and one fall per period."""
    period, first = PERIOD_NS * 1e-9, FIRST_EDGE_NS * 1e-9
    edges = []
    for k in range(SETTLE_CYCLES + MEASURED_CYCLES):
        edges += [(first + k * period, True), (first + k * period + period / 2, False)]
    return edges


def deck(header, cell_netlist, ports, vdd, shape, corner):
    """The ngspice deck of the cascade; returns its text."""
    period = PERIOD_NS * 1e-9
    slew = SLEW_IN_PS * 1e-12
    edges = edge_times()
    points = pwl_points(shape, slew, vdd, edges)
    # Find the measured cycle's edges
    starts = _edge_starts(points, len(shape))
    td_lh = starts[2 * SETTLE_CYCLES]
    td_hl = starts[2 * SETTLE_CYCLES + 1]
    t_from, t_to = SETTLE_CYCLES * period, (SETTLE_CYCLES + MEASURED_CYCLES) * period
    if points[-1][0] >= t_to:
        raise BenchError("the last D_in edge runs past the simulation's end")

    def inst(name, a, y, supply):
        nets = {"A": a, "Y": y, "VGND": "0", "VNB": "0", "VPB": supply, "VPWR": supply}
        missing = [p for p in ports if p not in nets]
        if missing:
            raise BenchError(f"{CELL}: unexpected ports {missing}")
        return f"{name} {' '.join(nets[p] for p in ports)} {CELL}"

    half, low, high = vdd * DELAY_PCT / 100, vdd * SLEW_LOW_PCT / 100, vdd * SLEW_HIGH_PCT / 100
    pwl = "\n".join(f"+ {t:.9e} {v:.6g}" for t, v in points)
    return f"""* grims.study.lab: CPSC 465 Lab 3 step 2, three {CELL} in cascade, corner {corner}
.include "{header}"
.include "{cell_netlist}"
VDD vdd 0 {vdd:g}
VMID vdd_mid 0 {vdd:g}
VIN d_in 0 PWL(
{pwl}
+ )
{inst("X1", "d_in", "d", "vdd")}
{inst("X2", "d", "q", "vdd_mid")}
{inst("X3", "q", "out3", "vdd")}
{inst("X4", "out3", "out4", "vdd")}
.tran {TSTEP_PS:g}p {t_to:.9e} 0 {TSTEP_PS:g}p
.measure tran t_hl trig v(d) val={half:g} td={td_hl:.9e} cross=1 targ v(q) val={half:g} td={td_hl:.9e} cross=1
.measure tran t_lh trig v(d) val={half:g} td={td_lh:.9e} cross=1 targ v(q) val={half:g} td={td_lh:.9e} cross=1
.measure tran slew_d_rise trig v(d) val={low:g} td={td_hl:.9e} rise=1 targ v(d) val={high:g} td={td_hl:.9e} rise=1
.measure tran slew_d_fall trig v(d) val={high:g} td={td_lh:.9e} fall=1 targ v(d) val={low:g} td={td_lh:.9e} fall=1
.measure tran avgpwr AVG par('-v(vdd_mid)*i(vmid)') from={t_from:.9e} to={t_to:.9e}
.end
"""


def _edge_starts(points, per_edge):
    """Time of the first point of each edge in a PWL list that begins with (0, 0)."""
    return [points[1 + k * per_edge][0] for k in range((len(points) - 1) // per_edge)]


def run_ngspice(deck_path):
    """Run ngspice in batch mode beside the deck (one thread); return stdout + stderr."""
    deck_path = Path(deck_path)
    (deck_path.parent / ".spiceinit").write_text(SPICEINIT)
    try:
        run = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                             stdin=subprocess.DEVNULL, capture_output=True, text=True,
                             timeout=NGSPICE_TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as err:
        raise BenchError(f"ngspice did not run: {err}") from None
    output = run.stdout + run.stderr
    deck_path.with_suffix(".log").write_text(output)
    if run.returncode != 0:
        raise BenchError(f"ngspice exit {run.returncode}; see {deck_path.with_suffix('.log').name}")
    return output


_MEASURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def parse_measures(output, names):
    """{name: value} of ngspice's .measure results; BenchError if one failed, is missing or garbled."""
    failed = [n for n in names
              if re.search(rf"\.meas\w*\s+\w+\s+{re.escape(n)}\s.*failed", output, re.I | re.M)
              or re.search(rf"^\s*{re.escape(n)}\s*=\s*failed", output, re.I | re.M)]
    if failed:
        raise BenchError(f"failed .measure: {', '.join(failed)}")
    _, marker, section = output.partition("Measurements for")
    if not marker:
        raise BenchError("ngspice printed no measurements")
    found = {}
    for line in section.splitlines():
        match = _MEASURE_LINE.match(line)
        if match:
            found.setdefault(match.group(1).lower(), match.group(2))
    values = {}
    for name in names:
        if name.lower() not in found:
            raise BenchError(f"no result for .measure {name}")
        text = found[name.lower()]
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f".measure {name} = {text}: not a number") from None
        if not math.isfinite(value):
            raise BenchError(f".measure {name} = {text}: not finite")
        values[name] = value
    return values


# ---------------------------------------------------------------- Liberty

_UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLES = ("total_output_net_capacitance",)


def _text(value):
    """Plain text of a Liberty attribute (quotes dropped)."""
    return str(getattr(value, "value", value)).strip().strip('"')


def _unit(text, base, what):
    """Scale of a Liberty unit such as "1ns" or "1nW" in SI, for base unit BASE (s, W, V, A)."""
    match = re.fullmatch(r"\s*([\d.]+)\s*([fpnumk]?)(?i:" + base + r")\s*", text)
    if not match:
        raise BenchError(f"Liberty {what} {text!r}: not a unit of {base}")
    return float(match.group(1)) * _UNITS[match.group(2)]


class Table:
    """A Liberty 2-D table: values[slew][load], axes in the Liberty's units."""

    def __init__(self, slews, loads, values, name):
        self.slews, self.loads, self.values, self.name = list(slews), list(loads), values, name
        if len(self.values) != len(self.slews) or any(len(r) != len(self.loads) for r in self.values):
            raise BenchError(f"{name}: values do not match the index sizes")

    def __call__(self, slew, load):
        return bilinear(self.slews, self.loads, self.values, slew, load, self.name)


def _bracket(axis, x, what):
    """Index i with axis[i] <= x <= axis[i+1]; BenchError outside the axis (no extrapolation)."""
    if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])):
        raise BenchError(f"{what}: index not increasing with at least 2 points: {axis}")
    slack = 1e-9 * (axis[-1] - axis[0])   # unit conversion's rounding at the ends
    if not axis[0] - slack <= x <= axis[-1] + slack:
        raise BenchError(f"{what}: {x:g} outside the table's {axis[0]:g}..{axis[-1]:g}")
    return min(bisect.bisect_right(axis, x) - 1, len(axis) - 2)


def bilinear(index_1, index_2, values, x1, x2, what="table"):
    """Bilinear interpolation of values[i][j] over index_1 x index_2 at (x1, x2)."""
    i = _bracket(index_1, x1, f"{what} index_1")
    j = _bracket(index_2, x2, f"{what} index_2")
    x1 = min(max(x1, index_1[0]), index_1[-1])
    x2 = min(max(x2, index_2[0]), index_2[-1])
    u = (x1 - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (x2 - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


class LibertyCell:
    """What the bench needs of one cell of a Liberty file, in SI units (s, F, J, W)."""

    def __init__(self, path, cell):
        from liberty.parser import LibertyParser   # liberty-parser

        path = Path(path)
        if not path.is_file():
            raise BenchError(f"no Liberty {path}")
        parser = LibertyParser()
        parser.set_cell_name_filter(lambda name: _text(name) == cell)
        try:
            lib = parser.parse_liberty(path.read_text())
        except Exception as err:   # the parser raises many kinds
            raise BenchError(f"{path}: not readable Liberty ({err})") from None
        cells = [g for g in lib.get_groups("cell") if _text(g.args[0]) == cell]
        if len(cells) != 1:
            raise BenchError(f"{path}: no cell {cell}")
        self.path, self.cell = path, cell
        self._check_thresholds(lib)
        self.time_s = _unit(_text(lib.get("time_unit", "")), "s", "time_unit")
        volt = _unit(_text(lib.get("voltage_unit", "1V")), "V", "voltage_unit")
        cap = lib.get("capacitive_load_unit")
        if not cap or len(cap) != 2 or _text(cap[1]).lower() not in ("ff", "pf"):
            raise BenchError(f"{path}: capacitive_load_unit {cap!r} is not in ff or pf")
        self.cap_f = float(cap[0]) * (1e-15 if _text(cap[1]).lower() == "ff" else 1e-12)
        self.energy_j = self.cap_f * volt ** 2           # internal power: load unit x voltage unit^2
        self.leak_w = _unit(_text(lib.get("leakage_power_unit", "")), "W", "leakage_power_unit")
        self.slew_derate = float(lib.get("slew_derate_from_library", 1.0))
        self._templates = {}
        for kind in ("lu_table_template", "power_lut_template"):
            for g in lib.get_groups(kind):
                self._templates[_text(g.args[0])] = g
        self._read_cell(cells[0])

    def _check_thresholds(self, lib):
        for key, want in [("input_threshold_pct_rise", DELAY_PCT), ("input_threshold_pct_fall", DELAY_PCT),
                          ("output_threshold_pct_rise", DELAY_PCT), ("output_threshold_pct_fall", DELAY_PCT),
                          ("slew_lower_threshold_pct_rise", SLEW_LOW_PCT),
                          ("slew_lower_threshold_pct_fall", SLEW_LOW_PCT),
                          ("slew_upper_threshold_pct_rise", SLEW_HIGH_PCT),
                          ("slew_upper_threshold_pct_fall", SLEW_HIGH_PCT)]:
            have = lib.get(key)   # absent: Liberty's default, 50, 20 or 80 %, as measured here
            if have is not None and abs(float(have) - want) > 1e-9:
                raise BenchError(f"{self.path}: {key} is {have}, the bench measures at {want:g} %")

    def _pin(self, cell, name):
        pins = [g for g in cell.get_groups("pin") if _text(g.args[0]) == name]
        if len(pins) != 1:
            raise BenchError(f"{self.path}: {self.cell} has no pin {name}")
        return pins[0]

    def _arc(self, pin, group):
        arcs = [g for g in pin.get_groups(group) if _text(g.get("related_pin", "")) == INPUT_PIN]
        if len(arcs) != 1:
            raise BenchError(f"{self.path}: {self.cell} pin {OUTPUT_PIN} has {len(arcs)} {group} "
                             f"groups from {INPUT_PIN}, not 1")
        return arcs[0]

    def _table(self, group, name):
        tables = group.get_groups(name)
        if len(tables) != 1:
            raise BenchError(f"{self.path}: {self.cell}: {len(tables)} {name} tables, not 1")
        table = tables[0]
        template = self._templates.get(_text(table.args[0])) if table.args else None
        if template is None:
            raise BenchError(f"{self.path}: {name} names no known template")
        var = [_text(template.get("variable_1", "")), _text(template.get("variable_2", ""))]
        axes = []
        for k in ("index_1", "index_2"):
            source = table if table.get(k) is not None else template
            if source.get(k) is None:
                raise BenchError(f"{self.path}: {name} has no {k}")
            axes.append([float(x) for x in source.get_array(k).flatten()])
        values = table.get_array("values").tolist()
        if var[0] in SLEW_VARIABLES and var[1] in LOAD_VARIABLES:
            return Table(axes[0], axes[1], values, name)
        if var[0] in LOAD_VARIABLES and var[1] in SLEW_VARIABLES:
            values = [list(col) for col in zip(*values)]
            return Table(axes[1], axes[0], values, name)
        raise BenchError(f"{self.path}: {name} is indexed by {var}, not input slew and output load")

    def _read_cell(self, cell):
        a = self._pin(cell, INPUT_PIN)
        if a.get("capacitance") is None:
            raise BenchError(f"{self.path}: pin {INPUT_PIN} has no capacitance")
        self.pin_cap_f = float(a.get("capacitance")) * self.cap_f
        # Read rise and fall capacitance
        self.pin_cap_rise_f = float(a.get("rise_capacitance") or a.get("capacitance")) * self.cap_f
        self.pin_cap_fall_f = float(a.get("fall_capacitance") or a.get("capacitance")) * self.cap_f
        y = self._pin(cell, OUTPUT_PIN)
        timing, power = self._arc(y, "timing"), self._arc(y, "internal_power")
        self.cell_rise, self.cell_fall = self._table(timing, "cell_rise"), self._table(timing, "cell_fall")
        self.rise_power, self.fall_power = self._table(power, "rise_power"), self._table(power, "fall_power")
        states = [float(g.get("value")) for g in cell.get_groups("leakage_power") if g.get("when") is not None]
        if states:
            self.leakage_w = sum(states) / len(states) * self.leak_w
        elif cell.get("cell_leakage_power") is not None:
            self.leakage_w = float(cell.get("cell_leakage_power")) * self.leak_w
        else:
            raise BenchError(f"{self.path}: {self.cell} has no leakage")

    def lookup(self, table, slew_s, load_f):
        """Value of TABLE at a 20-80 % slew (s) and a load (F), in the table's Liberty unit."""
        return table(slew_s / self.slew_derate / self.time_s, load_f / self.cap_f)


# ---------------------------------------------------------------- the bench

def _env(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise BenchError(f"${name} is not set: run under signoff")
    return value


def _file(path, what):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no {what} {path}")
    return path


def shown(path, root=ROOT):
    """PATH for a log or a page: relative to the project, or under $PDK_ROOT, else its name alone."""
    path = Path(path).resolve()
    if path.is_relative_to(Path(root).resolve()):
        return str(path.relative_to(Path(root).resolve()))
    pdk = os.environ.get("PDK_ROOT")
    if pdk and path.is_relative_to(Path(pdk).resolve()):
        return "$PDK_ROOT/" + str(path.relative_to(Path(pdk).resolve()))
    return path.name


def signoff_netlist(cell, netlist, root=ROOT):
    """Signoff's extraction of CELL: $SIGNOFF_NETLIST when it holds the cell, else build/extracted."""
    try:
        _subckt_statements(netlist, cell)
        return Path(netlist)
    except BenchError:
        return _file(Path(root) / SIGNOFF_EXTRACTED_DIR / f"{cell}.spice", "signoff extraction")


def run(liberty=None, liberty_cell=None, root=ROOT):
    """The figures, {name: number}, at the corner signoff gives in the environment."""
    root = Path(root)
    corner = _env("SIGNOFF_CORNER")
    try:
        vdd = float(_env("SIGNOFF_VDD"))
    except ValueError:
        raise BenchError(f"$SIGNOFF_VDD = {os.environ['SIGNOFF_VDD']!r}: not a number") from None
    header = _file(_env("SIGNOFF_HEADER"), "SIGNOFF_HEADER")
    netlist = _file(_env("SIGNOFF_NETLIST"), "SIGNOFF_NETLIST")
    workdir = Path(_env("SIGNOFF_DIR"))
    workdir.mkdir(parents=True, exist_ok=True)

    liberty_path = root / (liberty or LIBERTY).format(corner=corner)
    lib = LibertyCell(liberty_path, liberty_cell or CELL)
    print(f"lab: Liberty {shown(liberty_path, root)}, cell {lib.cell}", file=sys.stderr)

    labext = _file(root / LABEXT_DIR / f"{CELL}.spice", "lab extraction")
    ports = subckt_ports(labext, CELL)
    shape, edge_words = input_edge(root)
    print(f"lab: D_in edge {edge_words}, {SLEW_IN_PS:g} ps 20-80 %", file=sys.stderr)

    deck_path = workdir / "lab.sp"
    deck_path.write_text(deck(header.resolve(), labext.resolve(), ports, vdd, shape, corner))
    m = parse_measures(run_ngspice(deck_path), MEASURES)
    for name in MEASURES:
        if m[name] <= 0:
            raise BenchError(f".measure {name} = {m[name]:g}: not positive")

    period = PERIOD_NS * 1e-9
    load, load_rise, load_fall = lib.pin_cap_f, lib.pin_cap_rise_f, lib.pin_cap_fall_f
    print(f"lab: load = pin {INPUT_PIN} of the stage driven (Liberty): {load_rise * 1e15:.3f} fF rising, "
          f"{load_fall * 1e15:.3f} fF falling, {load * 1e15:.3f} fF mean", file=sys.stderr)
    slew_rise, slew_fall = m["slew_d_rise"], m["slew_d_fall"]   # of D, the middle stage's input
    t_hl_lib = lib.lookup(lib.cell_fall, slew_rise, load_fall) * lib.time_s   # D rises, Q falls
    t_lh_lib = lib.lookup(lib.cell_rise, slew_fall, load_rise) * lib.time_s
    energy = (lib.lookup(lib.rise_power, slew_fall, load_rise) + lib.lookup(lib.fall_power, slew_rise, load_fall)) \
        * lib.energy_j + load * vdd ** 2
    power_lib = energy / period + lib.leakage_w

    def err(lib_value, sim_value):
        return abs(lib_value - sim_value) / sim_value * 100

    figures = {
        "t_hl_ps": m["t_hl"] * 1e12,
        "t_lh_ps": m["t_lh"] * 1e12,
        "t_hl_lib_ps": t_hl_lib * 1e12,
        "t_lh_lib_ps": t_lh_lib * 1e12,
        "t_hl_err_pct": err(t_hl_lib, m["t_hl"]),
        "t_lh_err_pct": err(t_lh_lib, m["t_lh"]),
        "avg_power_uw": m["avgpwr"] * 1e6,
        "avg_power_lib_uw": power_lib * 1e6,
        "avg_power_err_pct": err(power_lib, m["avgpwr"]),
        "slew_in_fall_ps": slew_fall * 1e12,
        "slew_in_rise_ps": slew_rise * 1e12,
        "load_ff": load * 1e15,
        "load_rise_ff": load_rise * 1e15,
        "load_fall_ff": load_fall * 1e15,
    }
    for cell in CAP_CELLS:
        short = cell.removeprefix("grims12t_")
        lab_path = _file(root / LABEXT_DIR / f"{cell}.spice", "lab extraction")
        figures[f"cap_labext_{short}_ff"] = capacitance_sum(lab_path, cell) * 1e15
        figures[f"cap_signoff_{short}_ff"] = capacitance_sum(signoff_netlist(cell, netlist, root), cell) * 1e15
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m grims.study.lab",
        description="Lab bench (CPSC 465 Lab 3, step 2): a grims12t_inv_1 cascade from the lab's extraction, its "
                    "middle stage against the Liberty of the corner. Run by signoff at each corner, from the project "
                    "root; prints 'name = number' figures, or exits with status 1 and no figure.")
    parser.add_argument("--liberty", help=f"Liberty path, {{corner}} replaced (default {LIBERTY})")
    parser.add_argument("--liberty-cell", help=f"the cell in that Liberty (default {CELL})")
    args = parser.parse_args(argv)
    try:
        figures = run(args.liberty, args.liberty_cell)
    except BenchError as err:
        print(f"lab: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
