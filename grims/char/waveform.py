"""Input edge from an inverter cascade."""

import argparse
import json
import math
import os
import sys
import time

import numpy as np

from .. import celldef
from . import BUILD, WAVEFORM_JSON, shown
from . import cells as cell_data
from . import corners, spice
from .measure import Log

LEVELS = (0, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 1)
STAGES = 5  # the middle one (3) is taken; stage STAGES + 1 is the last stage's load
CORNER = "tt_025C_1v80"
CELL = "grims12t_inv_1"
DRIVE_SLEW = 100e-12  # s, 0-100 % of the ramps into stage 1; stage 3 hardly depends on it
START = 0.2e-9  # s, the falling ramp's start (the middle output rises)
SECOND = 1.2e-9  # s, the rising ramp's start (the middle output falls)
STOP = 2.2e-9  # s, the end of the run: stage 3 settles within 0.5 ns of each ramp
MAX_STEP = 0.1e-12  # s, the largest time step, so that each level's crossing is exact to 0.1 ps
DIGITS = 4  # significant digits of each point


def signed(value, digits=DIGITS):
    return float(f"{value:.{digits}g}")


def check(points):
    """points, if they are what signoff's [models] waveform takes: rising [time, share] pairs from
    share 0 to share 1, strictly increasing in both. ValueError otherwise."""
    good = isinstance(points, list) and len(points) >= 2 and all(
        isinstance(point, list) and len(point) == 2 and all(isinstance(x, (int, float)) and not isinstance(x, bool)
                                                            and math.isfinite(x) for x in point) for point in points)
    if not good:
        raise ValueError("the waveform is a list of [time, share] pairs of finite numbers")
    array = np.array(points, float)
    if (np.diff(array, axis=0) <= 0).any():
        raise ValueError("the waveform's times and shares must increase strictly")
    if (array[0, 1], array[-1, 1]) != (0, 1):
        raise ValueError("the waveform runs from share 0 to share 1")
    return points


def normalise(times, levels=LEVELS):
    """[[time, share]] from the crossing times of the inner levels (every level but 0 and 1)."""
    levels = list(levels)
    if levels[0] != 0 or levels[-1] != 1 or not {0.2, 0.5, 0.8} <= set(levels):
        raise ValueError("the levels run from 0 to 1 and include 0.2, 0.5 and 0.8")
    inner = np.array(times, float)
    if len(inner) != len(levels) - 2 or (np.diff(inner) <= 0).any():
        raise ValueError("one crossing time per inner level, increasing")
    first = inner[0] - levels[1] * (inner[1] - inner[0]) / (levels[2] - levels[1])
    last = inner[-1] + (1 - levels[-2]) * (inner[-1] - inner[-2]) / (levels[-2] - levels[-3])
    every = np.concatenate([[first], inner, [last]])
    scale = every[levels.index(0.8)] - every[levels.index(0.2)]
    points = [[signed((at - first) / scale), float(level)] for at, level in zip(every, levels)]
    return check(points)


def mean_shape(first, second):
    """The mean of two normalised shapes on the same levels, time by time: itself normalised."""
    a, b = np.array(first, float), np.array(second, float)
    if a.shape != b.shape or (a[:, 1] != b[:, 1]).any():
        raise ValueError("the two shapes are not on the same levels")
    times = (a[:, 0] + b[:, 0]) / 2
    scale = times[list(a[:, 1]).index(0.8)] - times[list(a[:, 1]).index(0.2)]
    return check([[signed(at / scale), float(level)] for at, level in zip(times, a[:, 1])])


def scaled_edge(points, slew, edge, lower=0.2, middle=0.5, upper=0.8, derate=1.0):
    """(times in s, shares) of an input edge of this slew (s, lower-upper), as signoff's rig builds it.

    edge is 1 for rising (V = vdd share) and 0 for falling (V = vdd (1 - share)). Times are the
    points' times, centred at the middle crossing and scaled by slew / |t(upper) - t(lower)|, where
    each crossing is found by linear interpolation on the points."""
    times, shares = np.array(points, float).T
    marks = [lower, middle, upper] if edge else [1 - lower, 1 - middle, 1 - upper]
    t_lower, t_middle, t_upper = np.interp(marks, shares, times)
    return (times - t_middle) * max(slew, 1e-13) * derate / abs(t_upper - t_lower), shares


def ramp(points, slew):
    """How long an edge of this slew lasts (s), from its share 0 to its share 1."""
    return float(np.ptp(scaled_edge(points, slew, 1)[0]))


def lead(points, slew):
    """How long an edge of this slew runs before its middle crossing (s)."""
    return float(-scaled_edge(points, slew, 1)[0][0])


def cascade_deck(corner, netlist, ports):
    """The cascade's deck text. Stage k drives node n{k} from n{k-1}; n0 is the ramp."""
    name = "grims12t_inv_1"
    vdd = corner.vdd
    nodes = {"VGND": "0", "VNB": "0", "VPWR": "vdd", "VPB": "vdd"}
    lines = [f"* grims.char.waveform: {STAGES} stages of {name}, each loaded by the next, at {corner.name}",
             spice.models(corner.process), f'.include "{netlist}"', f".temp {corner.temp:g}", spice.OPTIONS,
             f"vdd vdd 0 {vdd:g}",
             f"vin n0 0 pwl(0 {vdd:g} {START:.6g} {vdd:g} {START + DRIVE_SLEW:.6g} 0 "
             f"{SECOND:.6g} 0 {SECOND + DRIVE_SLEW:.6g} {vdd:g})"]
    for stage in range(1, STAGES + 2):
        wires = {**nodes, "A": f"n{stage - 1}", "Y": f"n{stage}"}
        lines.append(f"x{stage} {' '.join(wires[port] for port in ports)} {name}")
    middle = STAGES // 2 + 1
    # Measure each level from the 50 % crossing, because TRIG/TARG print the difference to 7 digits.
    for edge, begin, volts in (("rise", START, lambda s: s), ("fall", SECOND, lambda s: 1 - s)):
        for at, level in enumerate(LEVELS[1:-1]):
            lines.append(f".meas tran {edge}{at} TRIG v(n{middle}) VAL={0.5 * vdd:.6g} TD={begin:.6g} CROSS=1 "
                         f"TARG v(n{middle}) VAL={volts(level) * vdd:.6g} TD={begin:.6g} CROSS=1")
    lines += [".control", f"tran {MAX_STEP:.3g} {STOP:.6g} 0 {MAX_STEP:.3g}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def make(folder=BUILD / "waveform", out=WAVEFORM_JSON):
    """Run the cascade; write and return the waveform file's content."""
    corner = corners.corner(CORNER)
    cell = celldef.load(CELL)
    netlist = cell_data.netlist(cell)
    ports = cell_data.ports(cell)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "cascade.cir"
    deck.write_text(cascade_deck(corner, os.path.relpath(netlist, folder), ports))
    text = spice.run(deck, folder)
    log = Log(text, shown(folder / "cascade.log"))
    times = {edge: [log.value(f"{edge}{at}") for at in range(len(LEVELS) - 2)] for edge in ("rise", "fall")}
    shapes = {edge: normalise(found) for edge, found in times.items()}
    points = mean_shape(shapes["rise"], shapes["fall"])
    slews = {edge: signed((found[LEVELS.index(0.8) - 1] - found[LEVELS.index(0.2) - 1]) * 1e12) for edge, found in times.items()}
    content = {"generator": "grims.char.waveform", "cell": CELL, "stages": STAGES, "stage": STAGES // 2 + 1,
               "edge": "mean of the rising and falling output", "corner": corner.as_json(), "netlist": shown(netlist),
               "levels": list(LEVELS), "slew_20_80_ps": slews, "rising": shapes["rise"], "falling": shapes["fall"],
               "points": points}
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(content, indent=1) + "\n")
    return content


def read(path=WAVEFORM_JSON):
    """The points of the waveform file; an error if it is missing or bad."""
    if not path.exists():
        raise FileNotFoundError(f"{shown(path)} is missing: run python3 -m grims.char.waveform first")
    return check(json.loads(path.read_text()).get("points"))


def main(argv=None):
    argparse.ArgumentParser(
        prog="python3 -m grims.char.waveform",
        description="Run a grims12t_inv_1 cascade at tt and write the characteriser's input edge, the mean of the "
                    "middle stage's normalised rising and falling outputs, to build/char/waveform.json.").parse_args(argv)
    began = time.monotonic()
    try:
        content = make()
    except (OSError, ValueError, spice.SpiceError) as error:
        print(f"grims.char.waveform: {error}", file=sys.stderr)
        return 1
    print(f"waveform: {shown(WAVEFORM_JSON)}, {len(content['points'])} points, cascade slews "
          f"{content['slew_20_80_ps']} ps (20-80 %), {time.monotonic() - began:.1f} s")
    print(json.dumps(content["points"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
