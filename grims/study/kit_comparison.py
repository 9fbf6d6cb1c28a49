"""Kit comparison page."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from .lab import _text, bilinear

ROOT = Path(__file__).resolve().parents[2]
OURS = "views/lib/grims12t__{corner}.lib"
KIT = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
OUT = "doc/study/kit-comparison.md"
# (ours, the kit's, input or clock pin, output pin): cells of the same function.
PAIRS = [("grims12t_inv_1", "sky130_fd_sc_hd__inv_1", "A", "Y"),
         ("grims12t_sdff_1", "sky130_fd_sc_hd__sdfxtp_1", "CLK", "Q")]
# The kit's scan pins have other names.
KIT_PIN = {"SI": "SCD", "SE": "SCE"}
# Where tables are read: the kit's own index values, ns and pF.
SLEW_NS, LOAD_PF = 0.0531329, 0.00356533
CONSTRAINT_SLEWS_NS = {"related_pin_transition": 0.5, "constrained_pin_transition": 0.5}


class ComparisonError(Exception):
    pass


class Library:
    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise ComparisonError(f"no Liberty {self.path}")
        self.lib = parse_liberty(self.path.read_text())
        self.templates = {_text(g.args[0]): g for g in self.lib.get_groups("lu_table_template")}
        self.templates |= {_text(g.args[0]): g for g in self.lib.get_groups("power_lut_template")}

    def cell(self, name):
        found = [g for g in self.lib.get_groups("cell") if _text(g.args[0]) == name]
        if len(found) != 1:
            raise ComparisonError(f"{self.path.name}: {len(found)} cells named {name}")
        return found[0]

    def lookup(self, table, point):
        """A table's value at POINT ({template variable: value}); 1-D and 2-D tables."""
        template = self.templates.get(_text(table.args[0])) if table.args else None
        if template is None:
            raise ComparisonError(f"{self.path.name}: table {table.group_name} has no known template")
        variables = [_text(template[f"variable_{k}"]) for k in (1, 2) if template.get(f"variable_{k}") is not None]
        axes = [list(table.get_array(f"index_{k}").flatten()) if table.get(f"index_{k}") is not None
                else list(template.get_array(f"index_{k}").flatten()) for k in range(1, len(variables) + 1)]
        values = table.get_array("values").tolist()
        if any(v not in point for v in variables):
            raise ComparisonError(f"{self.path.name}: table {table.group_name} varies {variables}, not {sorted(point)}")
        if len(variables) == 1:
            flat = [v for row in values for v in row]
            return bilinear(axes[0], [0.0, 1.0], [[v, v] for v in flat], point[variables[0]], 0.0, table.group_name)
        return bilinear(axes[0], axes[1], values, point[variables[0]], point[variables[1]], table.group_name)


def pin(cell, name):
    found = [g for g in cell.get_groups("pin") if _text(g.args[0]) == name]
    if len(found) != 1:
        raise ComparisonError(f"{_text(cell.args[0])}: no pin {name}")
    return found[0]


def timing(pin_group, related, kinds):
    found = [g for g in pin_group.get_groups("timing") if _text(g["related_pin"]) == related
             and _text(g.get("timing_type") or "combinational") in kinds]
    return found


def rows_of(lib, cell_name, clock, output):
    """{row name: value} of one cell."""
    cell = lib.cell(cell_name)
    out = {"area (um2)": float(cell["area"])}
    pins = {_text(g.args[0]): g for g in cell.get_groups("pin")}
    out[f"{clock} capacitance (fF)"] = float(pins[clock]["capacitance"]) * 1e3
    arcs = timing(pins[output], clock, {"combinational", "rising_edge"})
    if not arcs:
        raise ComparisonError(f"{cell_name}: no arc {clock} -> {output}")
    point = {"input_net_transition": SLEW_NS, "total_output_net_capacitance": LOAD_PF}
    for edge in ("rise", "fall"):
        out[f"{clock} -> {output} cell_{edge} (ps)"] = lib.lookup(arcs[0].get_groups(f"cell_{edge}")[0], point) * 1e3
    for data in ("D",):
        if data not in pins and data not in KIT_PIN:
            continue
        for kind in ("setup_rising", "hold_rising"):
            checks = timing(pins.get(data), clock, {kind}) if data in pins else []
            for edge in ("rise", "fall"):
                tables = [g for c in checks for g in c.get_groups(f"{edge}_constraint")]
                if tables:
                    out[f"{kind.split('_')[0]} {data} {edge} (ps)"] = lib.lookup(tables[0], CONSTRAINT_SLEWS_NS) * 1e3
    powers = [g for g in pins[clock].get_groups("internal_power")] if clock in pins else []
    if clock == "CLK" and powers:
        point = {"input_transition_time": SLEW_NS}
        energy = sum(lib.lookup(g.get_groups(f"{edge}_power")[0], point) for g in powers[:1] for edge in ("rise", "fall"))
        out["CLK internal energy per cycle, Liberty (fJ)"] = energy * 1e3
        volts = float(lib.lib["nom_voltage"])
        out["CLK energy per cycle: internal + pin C vdd^2 (fJ)"] = energy * 1e3 + float(pins[clock]["capacitance"]) * volts ** 2 * 1e3
    out["leakage, mean of states (nW)"] = float(cell["cell_leakage_power"])
    return out


def page(corner):
    pdk = Path(os.environ.get("PDK_ROOT", ""))
    ours, kit = Library(ROOT / OURS.format(corner=corner)), Library(pdk / KIT.format(corner=corner))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    lines = [f"# Grims cells beside the kit's, {corner}", "",
             "Generated by grims/study/kit_comparison.py from the committed Liberty "
             f"(views/lib/grims12t__{corner}.lib) and the kit's sky130_fd_sc_hd__{corner}.lib, read in place; "
             f"git commit {commit}; do not edit.", "",
             f"Delays at input slew {SLEW_NS:g} ns and load {LOAD_PF:g} pF; constraints at related and "
             f"constrained slews of {CONSTRAINT_SLEWS_NS['related_pin_transition']:g} ns; energies from the "
             "CLK pin's internal_power (rise plus fall) at the same slew. Our input capacitance is the charge "
             "over the whole edge (the Liberty's `capacitance`).", ""]
    for mine, theirs, clock, output in PAIRS:
        lines += [f"## {mine} and {theirs}", ""]
        try:
            a = rows_of(ours, mine, clock, output)
        except ComparisonError as error:
            lines += [f"Not compared: {error}.", ""]
            continue
        b = rows_of(kit, theirs, clock, output)
        lines += ["| figure | Grims | kit | Grims / kit |", "|---|---|---|---|"]
        for name in a:
            if name in b:
                ratio = f"{a[name] / b[name]:.2f}" if b[name] else "-"
                lines.append(f"| {name} | {a[name]:.4g} | {b[name]:.4g} | {ratio} |")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m grims.study.kit_comparison",
        description="Write a page with each Grims cell beside the kit's cell of the same function, from "
                    "views/lib/grims12t__CORNER.lib and the kit's sky130_fd_sc_hd__CORNER.lib read in place. "
                    "The exit status is 1 when a file, cell, pin or table is missing.")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--out", default=OUT)
    args = parser.parse_args(argv)
    try:
        text = page(args.corner)
    except ComparisonError as error:
        print(f"kit_comparison: {error}", file=sys.stderr)
        return 1
    (ROOT / args.out).write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
