"""Kit comparison page."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from .lab import _text, bilinear

ROOT = Path(__file__).resolve().parents[2]
OURS = "views/lib/grims12t__{corner}.lib"
KIT = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
OUT = "doc/study/kit-comparison.md"
BENCH_RESULTS = "build/flop_layout/results.json"
OURS_LEF = "views/lef/{cell}.lef"
KIT_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
# Flops that the flop layout bench measures on both sides: ours -> (its key, the kit's key) in results.json.
BENCH_KEYS = {"grims12t_sdff_1": ("sdff", "sdfxtp"), "grims12t_sedff_1": ("sedff", "sedfxtp")}
# (ours, the kit's, input or clock pin, output pin): cells of the same function.
PAIRS = [("grims12t_inv_1", "sky130_fd_sc_hd__inv_1", "A", "Y"),
         ("grims12t_sdff_1", "sky130_fd_sc_hd__sdfxtp_1", "CLK", "Q"),
         ("grims12t_sedff_1", "sky130_fd_sc_hd__sedfxtp_1", "CLK", "Q")]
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
    for data in ("D", "DE"):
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


def lef_area(path, macro):
    """Width times height (um2) of a macro's SIZE in a LEF file."""
    path = Path(path)
    if not path.is_file():
        raise ComparisonError(f"no LEF {path}")
    found = re.search(rf"^\s*MACRO\s+{re.escape(macro)}\s*$(.*?)^\s*END\s+{re.escape(macro)}\s*$",
                      path.read_text(), re.M | re.S)
    if not found:
        raise ComparisonError(f"{path.name}: no MACRO {macro}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", found[1], re.M)
    try:
        return float(size[1]) * float(size[2])
    except (TypeError, ValueError):
        raise ComparisonError(f"{path.name}: MACRO {macro} has no readable SIZE") from None


def bench_results(path):
    """The flop layout bench's results.json; ComparisonError when it is missing or unreadable."""
    path = Path(path)
    if not path.is_file():
        raise ComparisonError(f"no {BENCH_RESULTS}: run 'python3 -m grims.study.flop_layout' first")
    try:
        results = json.loads(path.read_text())
        results["run"]["command"], results["run"]["commit"], results["run"]["date"]
    except (ValueError, KeyError, TypeError) as error:
        raise ComparisonError(f"{BENCH_RESULTS} is unreadable: {type(error).__name__}: {error}") from None
    return results


def bench_rows(results, corner, ours, kit):
    """{row name: (source, Grims value or reason, kit value or reason)} of one flop pair from the bench."""
    if corner not in results.get("corners", {}):
        raise ComparisonError(f"{BENCH_RESULTS} has no corner {corner}")
    found = results["corners"][corner]
    figures = {}
    for key in (ours, kit):
        if key not in found:
            raise ComparisonError(f"{BENCH_RESULTS} has no flop {key} at {corner}")
        flop = found[key]
        if flop.get("error"):
            figures[key] = (f"no figure ({flop['error']})",) * 2
            continue
        try:
            # Take the worse of DE = 1 and DE = 0 for a DE flop
            groups = [flop[group] for group in ("held", "held_de0") if group in flop]
            lost = [group["flop_failure"] for group in groups if group["E_flop_fj"] is None]
            if lost:
                figures[key] = (f"no figure ({'; '.join(lost)})",) * 2
            else:
                figures[key] = (max(float(group["C_pin_ff"]) for group in groups),
                                max(float(group["E_flop_fj"]) for group in groups))
        except (KeyError, TypeError, ValueError) as error:
            raise ComparisonError(f"{BENCH_RESULTS}: {corner} {key} is unreadable: {error}") from None
    names = ("CLK pin capacitance, E_pin / vdd^2 (fF)", "clock energy per cycle, D held, worse state (fJ)")
    return {name: ("flop layout bench", figures[ours][k], figures[kit][k]) for k, name in enumerate(names)}


def shown_value(value):
    return f"{value:.4g}" if isinstance(value, float) else value


def ratio_of(a, b):
    return f"{a / b:.2f}" if isinstance(a, float) and isinstance(b, float) and b else "-"


def page(corner, results_path=None, kit_lef=None):
    pdk = Path(os.environ.get("PDK_ROOT", ""))
    ours, kit = Library(ROOT / OURS.format(corner=corner)), Library(pdk / KIT.format(corner=corner))
    results = bench_results(results_path or ROOT / BENCH_RESULTS)
    kit_lef = kit_lef or pdk / KIT_LEF
    run = results["run"]
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    lines = [f"# Grims cells beside the kit's, {corner}", "",
             "Generated by grims/study/kit_comparison.py from the committed Liberty "
             f"(views/lib/grims12t__{corner}.lib) and the kit's sky130_fd_sc_hd__{corner}.lib, read in place, "
             f"and from the flop layout bench's {BENCH_RESULTS}; git commit {commit}; do not edit.", "",
             "Every ratio divides a figure by the kit's figure of the same source: Liberty by Liberty, "
             "bench by bench, LEF by LEF.", "",
             f"Liberty delays at input slew {SLEW_NS:g} ns and load {LOAD_PF:g} pF; constraints at related and "
             f"constrained slews of {CONSTRAINT_SLEWS_NS['related_pin_transition']:g} ns; energies from the "
             "CLK pin's internal_power (rise plus fall) at the same slew. Our input capacitance is the charge "
             "over the whole edge (the Liberty's `capacitance`).", "",
             f"Bench figures come from `{run['command']}` ({run['date']}, git commit {run['commit']}). Both flops "
             "are read from `signoff extract`, each CLK is driven by the kit's clkbuf_1, and the energy is the "
             "flop's own supply energy plus vdd times the charge into its CLK pin, less leakage "
             "(doc/study/flop-layout.md). For a flop with data enable, each figure is the worse of DE = 1 and DE = 0.", ""]
    for mine, theirs, clock, output in PAIRS:
        lines += [f"## {mine} and {theirs}", ""]
        try:
            a = rows_of(ours, mine, clock, output)
        except ComparisonError as error:
            lines += [f"Not compared: {error}.", ""]
            continue
        b = rows_of(kit, theirs, clock, output)
        lines += ["| figure | Grims, Liberty | kit, Liberty | Grims / kit |", "|---|---|---|---|"]
        for name in a:
            if name in b:
                ratio = f"{a[name] / b[name]:.2f}" if b[name] else "-"
                lines.append(f"| {name} | {a[name]:.4g} | {b[name]:.4g} | {ratio} |")
        lines.append("")
        if mine in BENCH_KEYS:
            rows = bench_rows(results, corner, *BENCH_KEYS[mine])
            rows["area (um2)"] = ("LEF", lef_area(ROOT / OURS_LEF.format(cell=mine), mine), lef_area(kit_lef, theirs))
            lines += ["Measured by the flop layout bench at this corner, with each cell's area from its own "
                      "library's LEF:", "",
                      "| figure | source, both sides | Grims | kit | Grims / kit |", "|---|---|---|---|---|"]
            for name, (source, value, reference) in rows.items():
                lines.append(f"| {name} | {source} | {shown_value(value)} | {shown_value(reference)} | "
                             f"{ratio_of(value, reference)} |")
            lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m grims.study.kit_comparison",
        description="Write a page with each Grims cell beside the kit's cell of the same function, from "
                    "views/lib/grims12t__CORNER.lib and the kit's sky130_fd_sc_hd__CORNER.lib read in place, and "
                    "for the flops from build/flop_layout/results.json and both LEF files. "
                    "The exit status is 1 when a file, cell, pin, table or bench figure is missing.")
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
