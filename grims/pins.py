"""Pin access on the track grid."""

import re
from pathlib import Path

import klayout.db as db

MCON = 0.17  # mcon cut, um; li1 encloses it by 0 (li.4)


def lef_pins(path):
    """{macro: {pin: {"use": USE, "rects": [(layer, x1, y1, x2, y2)]}}} of a LEF file."""
    text = Path(path).read_text()
    macros = {}
    for name, body in re.findall(r"^MACRO (\S+)\n(.*?)^END \1\s*$", text, re.S | re.M):
        pins = {}
        for pin, pin_body in re.findall(r"^\s*PIN (\S+)\n(.*?)^\s*END \1\s*$", body, re.S | re.M):
            use = re.search(r"USE (\S+) ;", pin_body)
            rects, layer = [], None
            for line in pin_body.splitlines():
                words = line.split()
                if words[:1] == ["LAYER"]:
                    layer = words[1]
                elif words[:1] == ["RECT"]:
                    if layer is None or len(words) != 6 or words[5] != ";":
                        raise ValueError(f"{path}: pin {pin} of {name}: cannot read {line.strip()!r}")
                    rects.append((layer, *map(float, words[1:5])))
            if not rects:
                raise ValueError(f"{path}: pin {pin} of {name} has no RECT")
            pins[pin] = {"use": use.group(1) if use else "SIGNAL", "rects": rects}
        macros[name] = pins
    if not macros:
        raise ValueError(f"{path}: no MACRO")
    return macros


def access_points(rects, values, width, height):
    """Track points (x, y) inside the cell where an mcon lies wholly on the pin's li1."""
    dbu = 1000
    region = db.Region([db.Box(*(round(v * dbu) for v in rect[1:])) for rect in rects if rect[0] == "li1"]).merged()
    half = round(MCON / 2 * dbu)
    found = []
    x = values["GRIMS_TRACK_X0"]
    while x < width:
        y = values["GRIMS_TRACK_Y0"]
        while y < height:
            cut = db.Region(db.Box(round(x * dbu) - half, round(y * dbu) - half, round(x * dbu) + half, round(y * dbu) + half))
            if (cut - region).is_empty():
                found.append((round(x, 3), round(y, 3)))
            y += values["GRIMS_TRACK_YPITCH"]
        x += values["GRIMS_TRACK_XPITCH"]
    return found


def unreachable_pins(path, values):
    """Signal pins of a LEF that no track point reaches: [] when every one is reachable."""
    text = Path(path).read_text()
    missed = []
    for macro, pins in lef_pins(path).items():
        size = re.search(rf"^MACRO {macro}\n.*?SIZE ([\d.]+) BY ([\d.]+) ;", text, re.S | re.M)
        if not size:
            raise ValueError(f"{path}: {macro} has no SIZE")
        width, height = map(float, size.groups())
        for pin, its in pins.items():
            if its["use"] in ("POWER", "GROUND"):
                continue
            if not access_points(its["rects"], values, width, height):
                missed.append(f"{macro}/{pin}")
    return missed
