"""Characterise cells at corners."""

import argparse
import sys
import threading
import time

from pathlib import Path

from .. import celldef
from ..netlist import subckt_ports
from . import BUILD, ROOT, WAVEFORM_JSON, shown
from . import corners, results, session, spice, waveform
from .measure import MeasureError


def kept_cells(path, corner, points, found):
    """The other cells of an earlier results.json of the same corner and waveform (a run with --cells
    replaces only its own cells). Nothing, if there is none or it is out of schema."""
    try:
        earlier = results.load(path)
    except results.ResultsError:
        return {}
    if earlier["corner"] != corner.as_json() or earlier["waveform"] != points:
        return {}
    return {name: cell for name, cell in earlier["cells"].items() if name not in found}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m grims.char.run", formatter_class=argparse.RawDescriptionHelpFormatter,
        description="Characterise cells at corners: one ngspice session per corner, all corners in parallel.\n"
                    "Needs build/char/waveform.json (python3 -m grims.char.waveform) first. Writes\n"
                    "build/char/CORNER/results.json; a corner that fails leaves none, and the exit status is 1.",
        epilog="example, a scratch run of a candidate netlist:\n"
               "  python3 -m grims.char.run --corner tt_025C_1v80 --cells grims12t_sdff_1 \\\n"
               "      --netlist grims12t_sdff_1=cells/grims12t_sdff_1/candidates/sdff_clocked36.spice --folder build/scratch")
    parser.add_argument("--corner", action="append", required=True, help="a corner of signoff/grims12t.limits.toml; repeat for more")
    parser.add_argument("--cells", nargs="+",
                        help="cells with a cells/CELL/cell.toml (default: the library's, from signoff/grims12t.toml); the other cells of an earlier "
                             "results.json of the same corner and waveform are kept")
    parser.add_argument("--netlist", action="append", default=[], metavar="CELL=PATH",
                        help="characterise CELL from this netlist (its first .subckt), not build/extracted/CELL.spice")
    parser.add_argument("--folder", type=Path, default=BUILD, help="where CORNER/ goes (default build/char)")
    args = parser.parse_args(argv)
    try:
        every = [corners.corner(name) for name in dict.fromkeys(args.corner)]
        names = args.cells or celldef.library_cells()
        unknown = [name for name in names if not celldef.definition_path(name).is_file()]
        if unknown:
            raise ValueError(f"unknown cells: {', '.join(unknown)} (no cells/CELL/cell.toml)")
        cells = {name: celldef.load(name) for name in names}
        points = waveform.read(WAVEFORM_JSON)
        for given in args.netlist:
            name, _, path = given.partition("=")
            if name not in cells or not path:
                raise ValueError(f"--netlist {given}: give CELL=PATH for a cell of this run")
            path = (Path.cwd() / path).resolve()
            cells[name] |= {"netlist": str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path),
                            "subckt": subckt_ports(path)[0]}
        cells = list(cells.values())
        sessions = [session.prepare(corner, cells, points, args.folder / corner.name) for corner in every]
    except (OSError, ValueError, spice.SpiceError, MeasureError) as error:
        print(f"grims.char.run: {error}", file=sys.stderr)
        return 1
    began = time.monotonic()
    waiting = []
    for one in sessions:
        session.start(one)
        waiting.append(threading.Thread(target=session.wait, args=(one,)))
        waiting[-1].start()
    for thread in waiting:
        thread.join()
    failed = 0
    for one in sessions:
        out = args.folder / one.corner.name / "results.json"
        try:
            found = session.finish(one, points)
            kept = kept_cells(out, one.corner, points, found)
            results.write(out, results.build(one.corner, points, kept | found))
        except (OSError, ValueError, spice.SpiceError, MeasureError) as error:
            failed += 1
            out.unlink(missing_ok=True)  # no stale results beside a failed run
            print(f"grims.char.run: {one.corner.name} ({one.seconds:.1f} s, one ngspice process): {error}", file=sys.stderr)
            continue
        print(f"{one.corner.name}: cells {', '.join(found)} in {one.seconds:.1f} s (one ngspice process)"
              + (f"; kept {', '.join(kept)} from before" if kept else "") + f" -> {shown(out)}")
    print(f"{len(sessions)} sessions in parallel, {time.monotonic() - began:.1f} s wall")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
