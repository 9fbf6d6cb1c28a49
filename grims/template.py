"""Template numbers for Python."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "tech" / "grims12t.mk"
LINE = re.compile(r"^(GRIMS_[A-Z0-9_]+)\s*:=\s*(\S+)\s*$")


def read(path=SOURCE):
    """{name: value} of every GRIMS_ assignment; numbers as float, names as str.
    Any other non-comment line is an error, as is a name set twice."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        found = LINE.match(line)
        if not found:
            raise ValueError(f"{path}:{number}: not a GRIMS_ assignment: {line!r}")
        name, text = found.groups()
        if name in values:
            raise ValueError(f"{path}:{number}: {name} set twice")
        try:
            values[name] = float(text)
        except ValueError:
            values[name] = text
    if not values:
        raise ValueError(f"{path}: no GRIMS_ assignment")
    return values


def tcl_mirror(path=SOURCE):
    """The text of tech/grims12t.tcl as the Makefile generates it from PATH."""
    lines = ["# Generated from tech/grims12t.mk by 'make tech/grims12t.tcl'; do not edit."]
    for line in Path(path).read_text().splitlines():
        found = LINE.match(line)
        if found:
            lines.append(f"set {found.group(1)} {found.group(2)}")
        elif not line.strip() or line.startswith("#"):
            lines.append(line)
    return "\n".join(lines) + "\n"


def tap_pitch_sites(lu_reach, site_w):
    """Largest tap-to-tap distance in a row, in whole sites: floor(2 R / W)."""
    if lu_reach <= 0 or site_w <= 0:
        raise ValueError("reach and site width must be positive")
    return int((2 * lu_reach + 1e-9) // site_w)


def site_lef_mismatches(path, values):
    """Differences between a site LEF and the template: [] when they agree."""
    text = Path(path).read_text()
    site = re.search(r"^SITE\s+(\S+)(.*?)^END\s+\1", text, re.S | re.M)
    if not site:
        raise ValueError(f"{path}: no SITE ... END block")
    body = site.group(2)
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body)
    klass = re.search(r"CLASS\s+(\S+)\s*;", body)
    symmetry = re.search(r"SYMMETRY\s+([^;]+);", body)
    if not (size and klass and symmetry):
        raise ValueError(f"{path}: site {site.group(1)} lacks SIZE, CLASS or SYMMETRY")
    wrong = []
    if site.group(1) != values["GRIMS_SITE"]:
        wrong.append(f"name {site.group(1)} != {values['GRIMS_SITE']}")
    for got, name in zip(map(float, size.groups()), ("GRIMS_SITE_W", "GRIMS_CELL_H")):
        if abs(got - values[name]) > 1e-6:
            wrong.append(f"size {got} != {name} {values[name]}")
    if klass.group(1) != "CORE":
        wrong.append(f"class {klass.group(1)} != CORE")
    if symmetry.group(1).split() != ["Y"]:
        wrong.append(f"symmetry {symmetry.group(1).strip()} != Y")
    return wrong


def mag_box(path):
    """A .mag's abutment box (FIXED_BBOX) in um: x1, y1, x2, y2."""
    text = Path(path).read_text()
    scale = re.search(r"^magscale\s+(\d+)\s+(\d+)\s*$", text, re.M)
    unit = 0.01 * (int(scale.group(1)) / int(scale.group(2)) if scale else 1)
    box = re.search(r"^string FIXED_BBOX\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s*$", text, re.M)
    if not box:
        raise ValueError(f"{path}: no FIXED_BBOX")
    return tuple(int(v) * unit for v in box.groups())


def mag_geometry_mismatches(path, values):
    """A .mag's abutment box against the template: [] when it agrees.
    Width a whole number of sites, height the cell height, origin at 0 0."""
    x1, y1, x2, y2 = mag_box(path)
    wrong = []
    if abs(x1) > 1e-9 or abs(y1) > 1e-9:
        wrong.append(f"origin ({x1:g}, {y1:g}) is not (0, 0)")
    sites = x2 / values["GRIMS_SITE_W"]
    if abs(sites - round(sites)) > 1e-6 or round(sites) < 1:
        wrong.append(f"width {x2:g} is not a whole number of sites")
    if abs(y2 - values["GRIMS_CELL_H"]) > 1e-6:
        wrong.append(f"height {y2:g} != GRIMS_CELL_H {values['GRIMS_CELL_H']}")
    return wrong


def def_track_mismatches(path, values):
    """A placed block's DEF rows and tracks against the template: [] when they agree.
    li1 and met2 x tracks lie at X0 + XPITCH i and met1 y tracks at Y0 + YPITCH j,
    counted from every row's origin; rows are on the template's site and height."""
    text = Path(path).read_text()
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    rows = re.findall(r"^ROW \S+ (\S+) (-?\d+) (-?\d+) \S+ DO \d+ BY \d+ STEP (\d+) 0 ;", text, re.M)
    tracks = {(axis, layer): (int(start), int(step))
              for axis, start, step, layer in re.findall(r"^TRACKS ([XY]) (-?\d+) DO \d+ STEP (\d+) LAYER (\S+) ;", text, re.M)}
    if not units or not rows or not tracks:
        raise ValueError(f"{path}: no UNITS, ROW or TRACKS lines")
    dbu = int(units.group(1))

    def n(um):
        return round(um * dbu)

    wrong = []
    ys = sorted({int(y) for _, _, y, _ in rows})
    for site, x, y, step in rows:
        if site != values["GRIMS_SITE"]:
            wrong.append(f"row at y {y} on site {site}")
        if int(step) != n(values["GRIMS_SITE_W"]):
            wrong.append(f"row at y {y} steps {step}")
    for a, b in zip(ys, ys[1:]):
        if b - a != n(values["GRIMS_CELL_H"]):
            wrong.append(f"rows at {a} and {b} are not one cell height apart")
    wanted = [("X", "li1", "GRIMS_TRACK_X0", "GRIMS_TRACK_XPITCH"), ("X", "met2", "GRIMS_TRACK_X0", "GRIMS_TRACK_XPITCH"),
              ("Y", "met1", "GRIMS_TRACK_Y0", "GRIMS_TRACK_YPITCH")]
    for axis, layer, first, pitch in wanted:
        if (axis, layer) not in tracks:
            raise ValueError(f"{path}: no TRACKS {axis} on {layer}")
        start, step = tracks[axis, layer]
        if step != n(values[pitch]):
            wrong.append(f"{layer} {axis} tracks step {step}, not {pitch}")
        origins = {int(x) for _, x, _, _ in rows} if axis == "X" else set(ys)
        for origin in origins:
            if (start - origin) % n(values[pitch]) != n(values[first]):
                wrong.append(f"{layer} {axis} tracks start {start}: off {first} from the row origin {origin}")
    return wrong
