"""First steps from logged searches."""

import random

import pytest

from grims import celldef
from grims.char import bisect, corners, flop, guesses
from grims.char.bisect import SearchError
from grims.char.measure import MeasureError

WAVEFORM = [[0, 0], [0.03, 0.02], [0.3, 0.2], [0.71, 0.5], [1.3, 0.8], [2.9, 1]]
HEADER = "Circuit: * grims.char session: grims12t_inv_1, grims12t_sdff_1 at tt_025c_1v80"


@pytest.fixture(scope="module")
def plan():
    return flop.plan(celldef.load("grims12t_sdff_1"), corners.corner("tt_025C_1v80"), WAVEFORM, "c1")


def made_up(plan, seed=7):
    """Boundaries near the middle of each window, and a log of plain bisections that found them."""
    chooser = random.Random(seed)
    found = {search.name: chooser.randrange(1800, 2300) for search in plan.searches}
    found[plan.searches[5].name] = 1  # never fails
    lines = [HEADER]
    for search in plan.searches:
        _, tried = bisect.walk(lambda at: at >= found[search.name])
        lines += [f"@search {search.name} {bisect.point(*search.window, at):.6g} {int(passed)}" for at, passed in tried]
    return found, "\n".join(lines) + "\n"


def test_boundaries_from_a_log(plan, progress):
    found, text = made_up(plan)
    with progress(f"{len(plan.searches)} made-up searches"):
        assert guesses.session_cells(text) == ["grims12t_inv_1", "grims12t_sdff_1"]
        assert guesses.boundaries(plan, flop.searched(text)) == found


def test_transients_by_kind(plan):
    found, _ = made_up(plan)
    counts = guesses.transients(plan, found)
    assert counts[guesses.PLAIN][0] == bisect.STEPS * sum(search.guess is None for search in plan.searches)
    for kind, first in flop.FIRST_STEPS.items():
        wanted = sum(len(bisect.walk(lambda at: at >= found[search.name], search.guess.index(found), first)[1])
                     for search in plan.searches if search.guess and search.guess.kind == kind)
        assert counts[kind][first] == wanted, kind


def test_a_garbled_log_fails(plan):
    found, text = made_up(plan)
    logged = flop.searched(text)
    name = plan.searches[3].name
    with pytest.raises(SearchError, match=f"{name}: no steps in the log"):
        guesses.boundaries(plan, {key: steps for key, steps in logged.items() if key != name})
    with pytest.raises(SearchError, match=f"{name}: the steps end on .*, not one grid interval"):
        guesses.boundaries(plan, {**logged, name: logged[name][:-1]})
    with pytest.raises(SearchError, match=f"{name}: the step at .* is not on the grid"):
        guesses.boundaries(plan, {**logged, name: [(logged[name][0][0] + 1e-13, True), *logged[name][1:]]})
    with pytest.raises(SearchError, match=f"{name}: the step at .* is not on the grid"):
        guesses.boundaries(plan, {**logged, name: [(5e-9, True), *logged[name][1:]]})
    with pytest.raises(MeasureError, match="no 'grims.char session' circuit line"):
        guesses.session_cells(text.replace(HEADER, ""))


def test_a_missing_log_fails(tmp_path, capsys):
    assert guesses.main(["--corner", "tt_025C_1v80", "--folder", str(tmp_path)]) == 1
    assert "session.log" in capsys.readouterr().err
