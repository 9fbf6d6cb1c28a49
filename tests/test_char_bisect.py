"""Constraint search on synthetic verdicts."""

import random
import subprocess

import pytest
from conftest import need

from grims.char import bisect, flop
from grims.char.bisect import GRID, Guess, SearchError

ANCHOR = 10e-9  # s, the clock edge's 50 % crossing
WINDOW = (-2e-9, 2e-9)  # s, (fail end, pass end)
RESOLUTION = (WINDOW[1] - WINDOW[0]) / 2 ** bisect.STEPS
NEAR_ENDS = [*range(0, 40), *range(GRID - 40, GRID + 1)]
RANDOM = random.Random(20261221).sample(range(GRID + 1), 500)
OFFSETS = [-3000, -300, -37, -8, -1, 0, 1, 8, 37, 300, 3000]
FIRST_STEPS = [1, 4, 128]


def data_before(edge):
    """Setup: the flop stores the new level while the data edge comes at least `edge` before the clock."""
    return lambda value: bisect.edge_time("setup", ANCHOR, value) <= ANCHOR - edge


def data_after(edge):
    """Hold: the flop keeps the old level while the data edge comes at least `edge` after the clock."""
    return lambda value: bisect.edge_time("hold", ANCHOR, value) >= ANCHOR + edge


def full_bisection(passes_at, fail_end, pass_end):
    """The bracket of the plain 12-step bisection on values (s), as the characteriser ran it before."""
    lo, hi = fail_end, pass_end
    for _ in range(bisect.STEPS):
        middle = (lo + hi) / 2
        lo, hi = (lo, middle) if passes_at(middle) else (middle, hi)
    return hi, lo


def boundary_at(index, window=WINDOW):
    """A monotone verdict on values whose lowest passing grid index is `index`."""
    edge = bisect.point(*window, index) if index <= GRID else window[1] + 1
    return lambda value: value >= edge


def outcome(passes_at, window=WINDOW, **guess):
    """(passing end, failing end) of a search, or the error's words."""
    try:
        found = bisect.search(passes_at, *window, **guess)
    except SearchError as error:
        return "never fails" if "never fails" in str(error) else "always fails" if "always fails" in str(error) else str(error)
    return found.value, found.lo


def expected(passes_at, window=WINDOW):
    """What the plain bisection gives, in the terms of outcome()."""
    hi, lo = full_bisection(passes_at, *window)
    if lo == window[0]:
        return "never fails"
    if hi == window[1]:
        return "always fails"
    return hi, lo


def check_every_guess(boundaries, window=WINDOW):
    for index in boundaries:
        verdict = boundary_at(index, window)
        wanted = expected(verdict, window)
        assert outcome(verdict, window) == wanted, index
        for offset in OFFSETS:
            for first in FIRST_STEPS:
                assert outcome(verdict, window, guess=index + offset, first=first) == wanted, (index, offset, first)


def test_grid_points_are_the_bisection_middles():
    """Each grid point is exactly the double a plain bisection tries there."""
    lo, hi, found = WINDOW[0], WINDOW[1], {0: WINDOW[0], GRID: WINDOW[1]}

    def halve(lo_index, hi_index, lo, hi):
        if hi_index - lo_index > 1:
            middle_index, middle = (lo_index + hi_index) // 2, (lo + hi) / 2
            found[middle_index] = middle
            halve(lo_index, middle_index, lo, middle)
            halve(middle_index, hi_index, middle, hi)

    halve(0, GRID, lo, hi)
    assert all(bisect.point(*WINDOW, index) == value for index, value in found.items())
    with pytest.raises(ValueError, match="outside"):
        bisect.point(*WINDOW, GRID + 1)


def test_warm_search_equals_full_bisection_near_the_ends(progress):
    with progress(f"{len(NEAR_ENDS)} boundaries near the window's ends, {len(OFFSETS)} guesses each"):
        check_every_guess(NEAR_ENDS)


def test_warm_search_equals_full_bisection_at_random_boundaries(progress):
    with progress(f"{len(RANDOM)} random boundaries (seed 20261221), {len(OFFSETS)} guesses each"):
        check_every_guess(RANDOM)


def test_pulse_window_from_zero(progress):
    with progress("pulse window 0 to 4 ns"):
        check_every_guess([*range(0, 12), 1234, GRID - 2, GRID - 1, GRID], window=(0.0, 4e-9))


@pytest.mark.parametrize("edge", [0.1234e-9, -0.3e-9, 1.9e-9, -1.99e-9, 0.0])
@pytest.mark.parametrize("kind, verdict", [("setup", data_before), ("hold", data_after)])
def test_known_edge_within_the_resolution(kind, verdict, edge):
    found = bisect.search(verdict(edge), *WINDOW, name=f"{kind} {edge}")
    assert len(found.tried) == bisect.STEPS
    assert edge <= found.value <= edge + RESOLUTION  # on the passing side, within one step
    assert found.lo < edge <= found.value and found.resolution == pytest.approx(RESOLUTION)
    warm = bisect.search(verdict(edge), *WINDOW, guess=found.index + 3, first=4)
    assert (warm.value, warm.lo) == (found.value, found.lo) and len(warm.tried) < bisect.STEPS


def test_a_good_guess_takes_few_steps():
    """Right on the boundary: the guess, one step down, then a bracket of 4 halved twice."""
    found = bisect.search(boundary_at(1500), *WINDOW, guess=1500, first=4)
    assert [index for index, _ in found.tried] == [1500, 1496, 1498, 1499]
    assert found.index == 1500


def test_steps_double_and_stop_short_of_the_ends():
    found = bisect.search(boundary_at(3000), *WINDOW, guess=2000, first=8)
    assert [index for index, _ in found.tried][:8] == [2000, 2008, 2024, 2056, 2120, 2248, 2504, 3016]
    _, tried = bisect.walk(lambda index: True, guess=100, first=64)
    assert [index for index, _ in tried][:3] == [100, 36, 18] and all(0 < index < GRID for index, _ in tried)
    _, tried = bisect.walk(lambda index: False, guess=4000, first=64)
    assert [index for index, _ in tried][:3] == [4000, 4064, 4080] and all(0 < index < GRID for index, _ in tried)


def test_setup_and_hold_move_the_edge_in_opposite_directions():
    assert bisect.edge_time("setup", ANCHOR, 1e-9) == pytest.approx(ANCHOR - 1e-9)
    assert bisect.edge_time("hold", ANCHOR, 1e-9) == pytest.approx(ANCHOR + 1e-9)
    assert bisect.edge_time("high", ANCHOR, 1e-9) == pytest.approx(ANCHOR + 1e-9)  # the clock falls after it rose
    assert bisect.edge_time("low", ANCHOR, 1e-9) == pytest.approx(ANCHOR - 1e-9)  # the clock fell before it rises


def test_pulse_width():
    """A pulse passes from 0.37 ns on: the search over [0, 4 ns] finds it within 4 ns / 4096."""
    found = bisect.search(lambda width: width >= 0.37e-9, 0.0, 4e-9, name="high pulse")
    assert 0.37e-9 <= found.value <= 0.37e-9 + 4e-9 / 2 ** bisect.STEPS


@pytest.mark.parametrize("guess", [None, 1, 2, 2048, GRID - 1, GRID + 7, -5])
def test_never_fails_is_an_error(guess):
    with pytest.raises(SearchError, match="D setup at .*: never fails inside its window, -2 ns .* 2 ns"):
        bisect.search(lambda value: True, *WINDOW, name="D setup at (1, 1)", guess=guess, first=8)


@pytest.mark.parametrize("guess", [None, 1, 2048, GRID - 2, GRID - 1, GRID + 7])
def test_always_fails_is_an_error(guess):
    with pytest.raises(SearchError, match="always fails inside its window"):
        bisect.search(lambda value: False, *WINDOW, name="D setup at (1, 1)", guess=guess, first=8)


def test_an_edge_beyond_either_end_is_an_error_not_a_number():
    with pytest.raises(SearchError, match="never fails"):
        bisect.search(data_before(-2.5e-9), *WINDOW)
    with pytest.raises(SearchError, match="always fails"):
        bisect.search(data_before(2.5e-9), *WINDOW, guess=3000, first=4)


def logged_steps(found, window=WINDOW):
    """The @search pairs ngspice would echo (6 digits) for these steps."""
    return [(float(f"{bisect.point(*window, index):.6g}"), passed) for index, passed in found.tried]


@pytest.mark.parametrize("guess", [None, 1700, 1800])
def test_replay_of_logged_steps(guess):
    """ngspice echoes each step's middle (6 digits) and verdict; the replay gives the search's index."""
    verdict = data_before(0.4321e-9)
    found = bisect.search(verdict, *WINDOW, guess=guess, first=8)
    logged = logged_steps(found)
    assert bisect.replay("D", *WINDOW, logged, guess, 8) == (found.index, found.tried)
    assert bisect.conclude("D", *WINDOW, *bisect.replay("D", *WINDOW, logged, guess, 8)) == found


def test_replay_refuses_a_log_off_the_rule():
    verdict = data_before(0.4321e-9)
    found = bisect.search(verdict, *WINDOW, guess=1700, first=8)
    logged = logged_steps(found)
    with pytest.raises(SearchError, match="step 3 tried"):  # a step that moved the wrong way
        bisect.replay("D", *WINDOW, [*logged[:2], (logged[2][0] + 0.1e-9, logged[2][1]), *logged[3:]], 1700, 8)
    with pytest.raises(SearchError, match="the log ends after"):
        bisect.replay("D", *WINDOW, logged[:-1], 1700, 8)
    with pytest.raises(SearchError, match="steps logged, the rule stops after"):
        bisect.replay("D", *WINDOW, [*logged, logged[-1]], 1700, 8)
    with pytest.raises(SearchError, match="step 1 tried"):  # another guess
        bisect.replay("D", *WINDOW, logged, 1900, 8)
    with pytest.raises(SearchError, match="step 2 tried"):  # another first step
        bisect.replay("D", *WINDOW, logged, 1700, 4)
    with pytest.raises(SearchError, match="step 1 tried"):  # a full bisection's log, where a guess was due
        bisect.replay("D", *WINDOW, logged_steps(bisect.search(verdict, *WINDOW)), 1700, 8)
    with pytest.raises(SearchError, match="step 2 tried"):  # a flipped verdict
        bisect.replay("D", *WINDOW, [(logged[0][0], not logged[0][1]), *logged[1:]], 1700, 8)
    with pytest.raises(SearchError, match="the log ends after 0 steps"):
        bisect.replay("D", *WINDOW, [], 1700, 8)


def test_guess_needs_every_source():
    guess = Guess(((1, "s4"), (1, "s2"), (-1, "s1")), 4)
    assert guess.index({"s4": 2400, "s2": 2500, "s1": 2350}) == 2550
    with pytest.raises(SearchError, match="no prediction, since s1 gave no grid index"):
        guess.index({"s4": 2400, "s2": 2500}, "D setup")


# Run the stepping lines in ngspice on made-up verdicts and replay their echoes
CASES = [(None, 1, 700), (None, 1, 1), (None, 1, GRID), ((2000,), 8, 2000), ((2000,), 8, 3001), ((2000,), 8, 5),
         ((100,), 128, 1), ((4000,), 32, GRID), ((3000, 1000, -2500), 4, 1490), ((30, -40), 4, 2), ((4090, 10), 8, 4095)]


def test_ngspice_steps_as_the_rule(tmp_path, progress):
    need("ngspice")
    lines, sources = ["* grid stepping", ".control", "setplot const"], {}
    for number, (values, first, boundary) in enumerate(CASES):
        guess = None
        if values:
            terms = []
            for at, value in enumerate(values):
                source = f"g{number}p{at}"
                lines.append(f"let {source}_hi = {abs(value)}")
                terms.append((1 if value > 0 else -1, source))
            guess = Guess(tuple(terms), first)
        name = f"g{number}"
        begin, middle, narrow = flop.grid_lines(name, WINDOW, guess)
        lines += [*begin, f"while {name}_hi - {name}_lo gt 1", *middle, f"  let {name}_ok = {name}_k ge {boundary}",
                  f"  echo @search {name} $&{name}_mid $&{name}_ok", *narrow, "end"]
        sources[name] = (guess, first, boundary)
    script = tmp_path / "grid.sp"
    script.write_text("\n".join([*lines, "quit", ".endc", ".end"]) + "\n")
    with progress(f"ngspice: {len(CASES)} searches on made-up verdicts"):
        run = subprocess.run(["ngspice", "-b", script.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr[-2000:]
    logged = flop.searched(run.stdout)
    assert set(logged) == set(sources)
    for name, (guess, first, boundary) in sources.items():
        predicted = guess.index({source: value for (weight, source), value in
                                 zip(guess.terms, (abs(value) for value in CASES[int(name[1:])][0]))}) if guess else None
        index, tried = bisect.replay(name, *WINDOW, logged[name], predicted, first)
        assert index == min(max(boundary, 1), GRID), name
        assert (index, tried) == bisect.walk(lambda at: at >= boundary, predicted, first)
