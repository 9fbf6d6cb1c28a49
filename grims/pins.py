"""Pin access on the track grid."""

import argparse
import itertools
import math
import re
import sys
from pathlib import Path

import klayout.db as db

from grims import template

DBU = 1000
MCON = 0.17  # mcon cut, um; li1 encloses it by 0 (li.4)
MCON_PAD = (0.23, 0.29)  # met1 over mcon (m1.4, m1.5)
VIA1_PAD = (0.26, 0.32)  # met1 under via1 (via.4a, via.5a)
MET1_SPACE = 0.14  # m1.2
LAYERS = {"nwell", "pwell", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5"}
SUPPLY = ("POWER", "GROUND")


def macro_bodies(path):
    """{macro: text between MACRO and its END} of a LEF file."""
    text = Path(path).read_text()
    bodies = dict(re.findall(r"^MACRO (\S+)\n(.*?)^END \1\s*$", text, re.S | re.M))
    if not bodies:
        raise ValueError(f"{path}: no MACRO")
    if len(bodies) != len(re.findall(r"^MACRO\b", text, re.M)):
        raise ValueError(f"{path}: a MACRO has no matching END")
    return bodies


def layer_name(line, where):
    """The layer of a LEF LAYER line; an unknown layer or any other form raises."""
    words = line.split()
    if len(words) != 3 or words[2] != ";" or words[1] not in LAYERS:
        raise ValueError(f"{where}: cannot read {line.strip()!r}")
    return words[1]


def rect(line, layer, where):
    """(layer, x1, y1, x2, y2) of a LEF RECT line; anything else raises."""
    words = line.split()
    try:
        if layer is None or len(words) != 6 or words[5] != ";":
            raise ValueError
        x1, y1, x2, y2 = map(float, words[1:5])
    except ValueError:
        raise ValueError(f"{where}: cannot read {line.strip()!r}") from None
    if not all(map(math.isfinite, (x1, y1, x2, y2))) or x1 == x2 or y1 == y2:
        raise ValueError(f"{where}: cannot read {line.strip()!r}")
    return layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)


def lef_pins(path):
    """{macro: {pin: {"use": USE, "rects": [(layer, x1, y1, x2, y2)]}}} of a LEF file."""
    macros = {}
    for name, body in macro_bodies(path).items():
        pins = {}
        found = re.findall(r"^\s*PIN (\S+)\n(.*?)^\s*END \1\s*$", body, re.S | re.M)
        if len(found) != len(re.findall(r"^\s*PIN\b", body, re.M)):
            raise ValueError(f"{path}: {name}: a PIN has no matching END")
        for pin, pin_body in found:
            where = f"{path}: pin {pin} of {name}"
            use = re.search(r"USE (\S+) ;", pin_body)
            rects, layer = [], None
            for line in pin_body.splitlines():
                words = line.split()
                if words[:1] == ["LAYER"]:
                    layer = layer_name(line, where)
                elif words[:1] == ["RECT"]:
                    rects.append(rect(line, layer, where))
                elif words[:1] in (["POLYGON"], ["PATH"], ["VIA"]):
                    raise ValueError(f"{where}: cannot read {line.strip()!r}")
            if not rects:
                raise ValueError(f"{where} has no RECT")
            pins[pin] = {"use": use.group(1) if use else "SIGNAL", "rects": rects}
        macros[name] = pins
    return macros


def lef_obstructions(path):
    """{macro: [(layer, x1, y1, x2, y2)]} of the OBS blocks of a LEF file."""
    macros = {}
    for name, body in macro_bodies(path).items():
        blocks = re.findall(r"^\s*OBS\s*\n(.*?)^\s*END\s*$", body, re.S | re.M)
        if len(blocks) != len(re.findall(r"^\s*OBS\b", body, re.M)):
            raise ValueError(f"{path}: {name}: an OBS has no matching END or cannot be read")
        rects = []
        for block in blocks:
            where = f"{path}: OBS of {name}"
            layer = None
            for line in block.splitlines():
                words = line.split()
                if not words:
                    continue
                if words[0] == "LAYER":
                    layer = layer_name(line, where)
                elif words[0] == "RECT":
                    rects.append(rect(line, layer, where))
                else:
                    raise ValueError(f"{where}: cannot read {line.strip()!r}")
        macros[name] = rects
    return macros


def lef_sizes(path):
    """{macro: (width, height)} of a LEF file, in um."""
    sizes = {}
    for name, body in macro_bodies(path).items():
        size = re.search(r"^\s*SIZE ([\d.]+) BY ([\d.]+) ;", body, re.M)
        if not size:
            raise ValueError(f"{path}: {name} has no SIZE")
        sizes[name] = tuple(map(float, size.groups()))
    return sizes


def access_points(rects, values, width, height):
    """Track points (x, y) inside the cell where an mcon lies wholly on the pin's li1."""
    region = db.Region([db.Box(*box(rect)) for rect in rects if rect[0] == "li1"]).merged()
    half = round(MCON * DBU) // 2
    found = []
    for x, y in track_points(values, width, height):
        cx, cy = round(x * DBU), round(y * DBU)
        if (db.Region(db.Box(cx - half, cy - half, cx + half, cy + half)) - region).is_empty():
            found.append((x, y))
    return found


def track_points(values, width, height):
    """Track points (x, y) inside a cell, in um, column by column."""
    points = []
    for i in itertools.count():
        x = round(values["GRIMS_TRACK_X0"] + i * values["GRIMS_TRACK_XPITCH"], 3)
        if x >= width:
            return points
        for j in itertools.count():
            y = round(values["GRIMS_TRACK_Y0"] + j * values["GRIMS_TRACK_YPITCH"], 3)
            if y >= height:
                break
            points.append((x, y))


def track(point, values):
    """Track indices (i, j) of a track point."""
    return (round((point[0] - values["GRIMS_TRACK_X0"]) / values["GRIMS_TRACK_XPITCH"]),
            round((point[1] - values["GRIMS_TRACK_Y0"]) / values["GRIMS_TRACK_YPITCH"]))


def box(rect):
    """(x1, y1, x2, y2) of a (layer, x1, y1, x2, y2) rectangle, in database units."""
    return tuple(round(v * DBU) for v in rect[1:])


def pads(point, size):
    """Both orientations of a SIZE (w, h) met1 pad centred on a track point, in database units."""
    cx, cy = round(point[0] * DBU), round(point[1] * DBU)
    across, along = (round(v * DBU) // 2 for v in size)
    return [(cx - a, cy - b, cx + a, cy + b) for a, b in ((across, along), (along, across))]


def clear(pad, shapes):
    """Whether PAD keeps met1 spacing from every shape, in database units.

    Corners are measured straight (euclidian), as the KLayout deck measures m1.2."""
    space = round(MET1_SPACE * DBU)
    for x1, y1, x2, y2 in shapes:
        dx = max(0, x1 - pad[2], pad[0] - x2)
        dy = max(0, y1 - pad[3], pad[1] - y2)
        if dx * dx + dy * dy < space * space:
            return False
    return True


def legal_points(rects, others, values, width, height, clock=False):
    """Access points where an mcon met1 pad, in either orientation, lies inside the cell and clears
    OTHERS (met1 of other nets, database units); for a clock the via1 pad must clear them too."""
    cell = (0, 0, round(width * DBU), round(height * DBU))
    found = []
    for point in access_points(rects, values, width, height):
        inside = [pad for pad in pads(point, MCON_PAD)
                  if pad[0] >= cell[0] and pad[1] >= cell[1] and pad[2] <= cell[2] and pad[3] <= cell[3]]
        if not any(clear(pad, others) for pad in inside):
            continue
        if clock and not any(clear(pad, others) for pad in pads(point, VIA1_PAD)):
            continue
        found.append(point)
    return found


def spread(rows):
    """Most y tracks that can be picked from ROWS with no two adjacent, lowest first."""
    picked = []
    for j in sorted(rows):
        if not picked or j - picked[-1] >= 2:
            picked.append(j)
    return len(picked)


def meets_rule(tracks, clock):
    """Whether track indices (i, j) give a pin its access: two points on different x tracks or two
    or more y tracks apart; for a clock, three on one x track, pairwise two or more y tracks apart."""
    if clock:
        return any(spread([j for i, j in tracks if i == column]) >= 3 for column in {i for i, _ in tracks})
    return any(a[0] != b[0] or abs(a[1] - b[1]) >= 2 for a, b in itertools.combinations(tracks, 2))


def pin_access(path, values):
    """{macro: {pin: {"points", "clock", "meets"}}} of every signal pin of a LEF file:
    its legal points, whether it is a clock and whether it meets the access rule."""
    obstructions = lef_obstructions(path)
    sizes = lef_sizes(path)
    report = {}
    for macro, pins in lef_pins(path).items():
        width, height = sizes[macro]
        met1 = {pin: [box(r) for r in its["rects"] if r[0] == "met1"] for pin, its in pins.items()}
        blocked = [box(r) for r in obstructions[macro] if r[0] == "met1"]
        report[macro] = {}
        for pin, its in pins.items():
            if its["use"] in SUPPLY:
                continue
            others = blocked + [shape for name, shapes in met1.items() if name != pin for shape in shapes]
            clock = its["use"] == "CLOCK" or pin == "CLK"
            points = legal_points(its["rects"], others, values, width, height, clock)
            report[macro][pin] = {"points": points, "clock": clock,
                                  "meets": meets_rule([track(p, values) for p in points], clock)}
    return report


def full_height_met1(path, values):
    """Merged met1 shapes, supply rails aside, that reach from signal track j = 1 to the top
    signal track: [(macro, (x1, y1, x2, y2))] in um, [] when there is none."""
    obstructions = lef_obstructions(path)
    sizes = lef_sizes(path)
    low = round((values["GRIMS_TRACK_Y0"] + values["GRIMS_TRACK_YPITCH"]) * DBU)
    high = round((values["GRIMS_TRACK_Y0"] + (values["GRIMS_TRACKS"] - 2) * values["GRIMS_TRACK_YPITCH"]) * DBU)
    rail = round(values["GRIMS_RAIL_W"] * DBU) // 2
    found = []
    for macro, pins in lef_pins(path).items():
        shapes = [r for its in pins.values() for r in its["rects"]] + obstructions[macro]
        region = db.Region([db.Box(*box(r)) for r in shapes if r[0] == "met1"])
        width, height = (round(v * DBU) for v in sizes[macro])
        left, right = min(0, region.bbox().left) - 1, max(width, region.bbox().right) + 1

        # Remove both rail bands
        for centre in (0, height):
            region -= db.Region(db.Box(left, centre - rail, right, centre + rail))

        for polygon in region.merged().each():
            extent = polygon.bbox()
            if extent.bottom <= low and extent.top >= high:
                found.append((macro, tuple(v / DBU for v in (extent.left, extent.bottom, extent.right, extent.top))))
    return found


def unreachable_pins(path, values):
    """Signal pins of a LEF that no track point reaches: [] when every one is reachable."""
    sizes = lef_sizes(path)
    missed = []
    for macro, pins in lef_pins(path).items():
        width, height = sizes[macro]
        for pin, its in pins.items():
            if its["use"] in SUPPLY:
                continue
            if not access_points(its["rects"], values, width, height):
                missed.append(f"{macro}/{pin}")
    return missed


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m grims.pins",
        description="Print every signal pin's legal mcon points on the track grid with PASS or FAIL, and any met1 "
                    "shape that spans the signal tracks. The exit status is 1 on a failure and 2 on a LEF that "
                    "cannot be read.",
        epilog="example: python3 -m grims.pins views/lef/grims12t_inv_1.lef views/lef/grims12t_sdff_1.lef")
    parser.add_argument("lefs", nargs="+", metavar="LEF", help="cell LEF files")
    args = parser.parse_args(argv)
    values = template.read()
    failed = unreadable = False
    for lef in args.lefs:
        print(f"checking {lef}", flush=True)
        try:
            report = pin_access(lef, values)
            spans = full_height_met1(lef, values)
        except (OSError, ValueError) as error:
            print(f"grims.pins: {error}", file=sys.stderr)
            unreadable = True
            continue

        # Print pins, then met1 spans
        for macro, pins in report.items():
            for pin, result in pins.items():
                kind = "clock" if result["clock"] else "signal"
                points = " ".join(f"({x:g}, {y:g})" for x, y in result["points"]) or "no legal point"
                print(f"{'PASS' if result['meets'] else 'FAIL'} {macro}/{pin} {kind}: {points}")
                failed |= not result["meets"]
            across = [extent for name, extent in spans if name == macro]
            for extent in across:
                print(f"FAIL {macro} met1 {' '.join(f'{v:g}' for v in extent)} spans the signal tracks")
            if not across:
                print(f"PASS {macro} no met1 spans the signal tracks")
            failed |= bool(across)
    return 2 if unreadable else int(failed)


if __name__ == "__main__":
    sys.exit(main())
