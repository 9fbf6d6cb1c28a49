"""Lab study page writer."""

import argparse
import csv
import json
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

try:
    import tomllib
except ModuleNotFoundError:   # Python 3.10
    import tomli as tomllib

from grims.study import lab

ROOT = lab.ROOT
REPORT = "build/signoff/grims12t/report.json"
CONFIG = "signoff/grims12t.toml"
OUT = "doc/study/lab.md"
BENCH = "lab"

# (label, simulated figure, Liberty figure, error figure, unit, format)
COMPARED = [
    ("T_HL (Q falling)", "t_hl_ps", "t_hl_lib_ps", "t_hl_err_pct", "ps", "{:.1f}"),
    ("T_LH (Q rising)", "t_lh_ps", "t_lh_lib_ps", "t_lh_err_pct", "ps", "{:.1f}"),
    ("average power", "avg_power_uw", "avg_power_lib_uw", "avg_power_err_pct", "uW", "{:.3f}"),
]
INPUTS = ["slew_in_rise_ps", "slew_in_fall_ps", "load_rise_ff", "load_fall_ff", "load_ff"]
CAP_CELLS = [(cell, cell.removeprefix("grims12t_")) for cell in lab.CAP_CELLS]


class ReportError(Exception):
    """The page cannot be written."""


def _spec_rows(config, seen=None):
    """{row name: figure} of the [[spec]] rows of CONFIG and the files it includes."""
    path = ROOT / config
    seen = seen if seen is not None else set()
    if path in seen:
        return {}
    seen.add(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise ReportError(f"{config}: {err}") from None
    rows = {}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows.update(_spec_rows(include, seen))
    for row in data.get("spec", []):
        rows[row["name"]] = row.get("figure", "")
    return rows


def corner_names(config):
    data = tomllib.loads((ROOT / config).read_text())
    names = [c["name"] for c in data.get("corner", [])]
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        names += [n for n in corner_names(include) if n not in names]
    return names


def figures_by_corner(report_path, config):
    """{corner: {figure name without 'lab.': value}} from spec/values.csv beside the report."""
    values_path = Path(report_path).parent / "spec" / "values.csv"
    if not values_path.is_file():
        raise ReportError(f"no {values_path}: run signoff with the spec check")
    figure_of = _spec_rows(config)
    found = {}
    with values_path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            figure = figure_of.get(record["row"], "")
            if not figure.startswith(BENCH + "."):
                continue
            try:
                value = float(record["value"])
            except ValueError:
                raise ReportError(f"{values_path}: row {record['row']} at {record['where']}: "
                                  f"{record['value']!r} is not a number") from None
            found.setdefault(record["where"], {})[figure.removeprefix(BENCH + ".")] = value
    if not found:
        raise ReportError(f"{values_path}: no row of {config} reads a {BENCH}.* figure")
    return found


def bench_log(report_path, corner):
    """The bench's own 'lab: ...' lines at CORNER (Liberty, input edge)."""
    path = Path(report_path).parent / "spec" / BENCH / corner / "command.log"
    if not path.is_file():
        raise ReportError(f"no {path}")
    return [line.removeprefix("lab: ").strip() for line in path.read_text().splitlines()
            if line.startswith("lab: ")]


def _need(values, name, corner):
    if name not in values:
        raise ReportError(f"no figure {BENCH}.{name} at {corner}: add a [[spec]] row for it")
    return values[name]


def run_facts(report_path, report):
    """(signoff version line, date, git commit)."""
    version = report.get("version")
    if not version:
        raise ReportError(f"{report_path}: no version")
    stamp = next((report[k] for k in ("date", "time", "started") if report.get(k)), None)
    if stamp is None:
        mtime = datetime.fromtimestamp(Path(report_path).stat().st_mtime, timezone.utc)
        stamp = mtime.strftime("%Y-%m-%d %H:%M UTC") + " (the report file's time)"
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, check=True,
                               capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as err:
        raise ReportError(f"git: {err}") from None
    if dirty:
        commit += " with uncommitted changes"
    return f"signoff {version}", stamp, commit


def page(report_path, config, run=None):
    report_path = Path(report_path)
    try:
        report = json.loads(report_path.read_text())
    except (OSError, ValueError) as err:
        raise ReportError(f"{report_path}: {err}") from None
    by_corner = figures_by_corner(report_path, config)
    corners = [c for c in corner_names(config) if c in by_corner]
    version, stamp, commit = run_facts(report_path, report)
    report_shown = lab.shown(report_path)
    period_cycles = f"{lab.PERIOD_NS:g} ns period, {lab.MEASURED_CYCLES} whole cycles averaged"

    out = [
        "# Lab study: CPSC 465 Lab 3, step 2, on grims12t_inv_1",
        "",
        f"Generated by grims/study/lab_report.py from {report_shown} (and spec/values.csv beside it); "
        "do not edit.",
        "",
        "| run | |",
        "|---|---|",
        f"| signoff | {version}, verdict {report.get('verdict', '?')} |",
        f"| report | {stamp} |",
        f"| git commit | {commit} |",
        *([f"| run | {run} |"] if run else []),
        "",
        "## The bench",
        "",
        "Source: CPSC 465 Integrated Circuit Design, Lab 3 \"Circuit simulation using Hspice, Awave\": "
        "\"Tools introduction\" steps 1-2 (ext2spice -c0), \"Lab steps\" step 2 (cascade the three inverters, "
        "measure the middle one), Appendix 2 (the input file's .meas and .measure avgpwr).",
        "",
        "- Cells: the lab's extraction, build/labext/grims12t_inv_1.spice (Magic extract all, "
        "ext2spice cthresh 0).",
        "- Cascade: D_in -> stage 1 -> D -> stage 2 (middle, own supply) -> Q -> stage 3 -> stage 4. "
        "Stage 4 loads stage 3; its output is open.",
        f"- D_in: {lab.SLEW_IN_PS:g} ps 20-80 % edges, {period_cycles} after {lab.SETTLE_CYCLES} settling.",
        "- T_HL, T_LH: D to Q at half supply, CROSS=1 after td (the start of the D_in edge).",
        "- Average power: the middle stage's supply (VPWR and VPB), over the whole cycles.",
        "- Liberty lookup: bilinear in cell_fall (T_HL) and cell_rise (T_LH) at D's measured 20-80 % slew "
        "of the matching edge and the load. Power: (rise_power + fall_power + C_load vdd^2) / period "
        "+ mean state leakage.",
        "- Load: pin A of the driven stage, from the Liberty: rise_capacitance for T_LH, fall_capacitance "
        "for T_HL (charge to the pin's 50 % crossing over half the swing), capacitance for the power "
        "(charge over the whole edge). The middle stage's own capacitors on Y are in its extracted "
        "netlist, on which the Liberty was characterised, so they are not added.",
        "",
    ]
    caps = {}
    for corner in corners:
        values = by_corner[corner]
        out += [f"## {corner}", ""]
        out += [f"- {line}" for line in bench_log(report_path, corner)]
        rise, fall, load_rise, load_fall, load = (_need(values, n, corner) for n in INPUTS)
        out += [f"- Middle stage input D: {rise:.1f} ps rising, {fall:.1f} ps falling (20-80 %). "
                f"Load: {load_rise:.3f} fF rising, {load_fall:.3f} fF falling, {load:.3f} fF for power.", ""]
        out += ["| figure | cascade | Liberty | error |", "|---|---|---|---|"]
        for label, sim, lib_name, err, unit, fmt in COMPARED:
            out.append(f"| {label} | {fmt.format(_need(values, sim, corner))} {unit} "
                       f"| {fmt.format(_need(values, lib_name, corner))} {unit} "
                       f"| {_need(values, err, corner):.1f} % |")
        out.append("")
        for cell, short in CAP_CELLS:
            pair = tuple(_need(values, f"cap_{kind}_{short}_ff", corner) for kind in ("labext", "signoff"))
            if caps.setdefault(cell, pair) != pair:
                raise ReportError(f"{cell}: capacitance differs between corners: {caps[cell]} and {pair}")
    out += ["## Capacitance of the extractions", "",
            "Sum of all C elements of each cell's netlist.", "",
            "| cell | lab extraction (fF) | signoff extraction (fF) | difference (fF) |",
            "|---|---|---|---|"]
    for cell, (labext, signoff) in caps.items():
        out.append(f"| {cell} | {labext:.4f} | {signoff:.4f} | {labext - signoff:+.4f} |")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m grims.study.lab_report",
        description="Write doc/study/lab.md from a signoff run of the lab bench: the values at each corner from "
                    "spec/values.csv beside the report, by the config's [[spec]] rows. The exit status is 1, and no "
                    "page is written, when a file, a row or a value is missing.")
    parser.add_argument("--report", default=REPORT, help=f"signoff's report.json (default {REPORT})")
    parser.add_argument("--config", default=CONFIG, help=f"the sign-off configuration (default {CONFIG})")
    parser.add_argument("--out", default=OUT, help=f"the page to write (default {OUT})")
    parser.add_argument("--run", help="how the signoff run was made, for the page's run table")
    args = parser.parse_args(argv)
    try:
        text = page(ROOT / args.report, args.config, args.run)
    except ReportError as err:
        print(f"lab_report: {err}", file=sys.stderr)
        return 1
    out = ROOT / args.out
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {lab.shown(out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
