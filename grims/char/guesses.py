"""First steps of the guessed search, from logged searches."""

import argparse
import math
import re
import sys
from pathlib import Path

from .. import celldef
from . import BUILD, WAVEFORM_JSON, bisect, corners, flop, waveform
from .bisect import GRID, SearchError
from .measure import MeasureError

CANDIDATES = (1, 2, 4, 8, 16, 32, 64, 128, 256)  # first steps tried, grid intervals
PLAIN = "none"  # the searches without a guess


def session_cells(text):
    """The cell names of a session log, in the order the session ran them."""
    found = re.search(r"(?m)^Circuit: \* grims\.char session: (.+) at \S+\s*$", text)
    if not found:
        raise MeasureError("no 'grims.char session' circuit line in the log")
    return [name.strip() for name in found.group(1).split(",")]


def grid_index(name, window, middle):
    """The grid index of a logged middle (6 digits)."""
    fail_end, pass_end = window
    index = round((middle - fail_end) / (pass_end - fail_end) * GRID)
    if not 0 < index < GRID or not math.isclose(middle, bisect.point(fail_end, pass_end, index), rel_tol=2e-5,
                                                abs_tol=abs(pass_end - fail_end) * 1e-7):
        raise SearchError(f"{name}: the step at {middle:.6g} s is not on the grid inside the window")
    return index


def boundaries(plan, logged):
    """{search name: grid index of the lowest passing point} from the logged steps, whichever rule ran
    them; the steps must close on one grid interval."""
    found = {}
    for search in plan.searches:
        steps = logged.get(search.name.lower())
        if not steps:
            raise SearchError(f"{search.name}: no steps in the log")
        indices = [(grid_index(search.name, search.window, middle), passed) for middle, passed in steps]
        index = min((at for at, passed in indices if passed), default=GRID)
        below = max((at for at, passed in indices if not passed), default=0)
        if index - below != 1:
            raise SearchError(f"{search.name}: the steps end on {below} to {index}, not one grid interval")
        found[search.name] = index
    return found


def transients(plan, found):
    """{kind: {first step: transients}} of the guessed searches with the boundaries found, and the
    plain bisections' count under PLAIN."""
    counts = {}
    for search in plan.searches:
        if search.guess is None:
            counts.setdefault(PLAIN, {0: 0})[0] += bisect.STEPS
            continue
        guess = search.guess.index(found, search.name)
        for first in CANDIDATES:
            _, tried = bisect.walk(lambda at: at >= found[search.name], guess, first)
            counts.setdefault(search.guess.kind, dict.fromkeys(CANDIDATES, 0))[first] += len(tried)
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m grims.char.guesses",
                                     description="Transients the guessed constraint search would take over a flop's logged "
                                                 "searches, by kind of guess and first step; the least of each kind is marked *.")
    parser.add_argument("--corner", action="append", required=True, help="a corner with FOLDER/CORNER/session.log; repeat for more")
    parser.add_argument("--cell", default="grims12t_sdff_1", help="the flop (default grims12t_sdff_1)")
    parser.add_argument("--folder", type=Path, default=BUILD, help="where CORNER/ is (default build/char)")
    args = parser.parse_args(argv)
    try:
        cell, points = celldef.load(args.cell), waveform.read(WAVEFORM_JSON)
        total = {}
        for name in args.corner:
            corner = corners.corner(name)
            log = args.folder / corner.name / "session.log"
            text = log.read_text()
            order = session_cells(text)
            if args.cell not in order:
                raise MeasureError(f"{log}: the session did not run {args.cell}")
            plan = flop.plan(cell, corner, points, f"c{order.index(args.cell)}")
            print(f"{corner.name}: {len(plan.searches)} searches of {args.cell}")
            for kind, counts in transients(plan, boundaries(plan, flop.searched(text))).items():
                for first, count in counts.items():
                    total.setdefault(kind, {}).setdefault(first, 0)
                    total[kind][first] += count
    except (OSError, ValueError, MeasureError) as error:
        print(f"grims.char.guesses: {error}", file=sys.stderr)
        return 1
    print(f"{'kind':8} {'now':>5} " + " ".join(f"{first:>7}" for first in CANDIDATES))
    for kind, counts in total.items():
        if kind == PLAIN:
            continue
        least = min(counts.values())
        print(f"{kind:8} {flop.FIRST_STEPS[kind]:>5} " + " ".join(f"{count:>6}{'*' if count == least else ' '}" for count in counts.values()))
    if PLAIN in total:
        print(f"plain bisections: {total[PLAIN][0]} transients")
    now = sum(counts[flop.FIRST_STEPS[kind]] if kind != PLAIN else counts[0] for kind, counts in total.items())
    print(f"transients with the first steps of grims/char/flop.py: {now}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
