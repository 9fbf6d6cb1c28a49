"""Constraint bisection on synthetic verdicts."""

import pytest

from grims.char import bisect
from grims.char.bisect import SearchError

ANCHOR = 10e-9  # s, the clock edge's 50 % crossing
WINDOW = (-2e-9, 2e-9)  # s, (fail end, pass end)
RESOLUTION = (WINDOW[1] - WINDOW[0]) / 2 ** bisect.STEPS


def data_before(edge):
    """Setup: the flop stores the new level while the data edge comes at least `edge` before the clock."""
    return lambda value: bisect.edge_time("setup", ANCHOR, value) <= ANCHOR - edge


def data_after(edge):
    """Hold: the flop keeps the old level while the data edge comes at least `edge` after the clock."""
    return lambda value: bisect.edge_time("hold", ANCHOR, value) >= ANCHOR + edge


@pytest.mark.parametrize("edge", [0.1234e-9, -0.3e-9, 1.9e-9, -1.99e-9, 0.0])
@pytest.mark.parametrize("kind, verdict", [("setup", data_before), ("hold", data_after)])
def test_known_edge_within_the_resolution(kind, verdict, edge):
    found = bisect.search(verdict(edge), *WINDOW, name=f"{kind} {edge}")
    assert len(found.passes) == bisect.STEPS
    assert edge <= found.value <= edge + RESOLUTION  # on the passing side, within one step
    assert found.lo < edge <= found.value and found.resolution == pytest.approx(RESOLUTION)


def test_setup_and_hold_move_the_edge_in_opposite_directions():
    assert bisect.edge_time("setup", ANCHOR, 1e-9) == pytest.approx(ANCHOR - 1e-9)
    assert bisect.edge_time("hold", ANCHOR, 1e-9) == pytest.approx(ANCHOR + 1e-9)
    assert bisect.edge_time("high", ANCHOR, 1e-9) == pytest.approx(ANCHOR + 1e-9)  # the clock falls after it rose
    assert bisect.edge_time("low", ANCHOR, 1e-9) == pytest.approx(ANCHOR - 1e-9)  # the clock fell before it rises


def test_pulse_width():
    """A pulse passes from 0.37 ns on: the search over [0, 4 ns] finds it within 4 ns / 4096."""
    found = bisect.search(lambda width: width >= 0.37e-9, 0.0, 4e-9, name="high pulse")
    assert 0.37e-9 <= found.value <= 0.37e-9 + 4e-9 / 2 ** bisect.STEPS


def test_never_fails_is_an_error():
    with pytest.raises(SearchError, match="D setup at .*: never fails inside its window, -2 ns .* 2 ns"):
        bisect.search(lambda value: True, *WINDOW, name="D setup at (1, 1)")


def test_always_fails_is_an_error():
    with pytest.raises(SearchError, match="always fails inside its window"):
        bisect.search(lambda value: False, *WINDOW, name="D setup at (1, 1)")


def test_an_edge_beyond_either_end_is_an_error_not_a_number():
    with pytest.raises(SearchError, match="never fails"):
        bisect.search(data_before(-2.5e-9), *WINDOW)
    with pytest.raises(SearchError, match="always fails"):
        bisect.search(data_before(2.5e-9), *WINDOW)


def test_replay_of_logged_steps():
    """ngspice echoes each step's middle (6 digits) and verdict; the replay gives the search's value."""
    verdict = data_before(0.4321e-9)
    expected = bisect.search(verdict, *WINDOW)
    middles = bisect.steps(*WINDOW, list(expected.passes))[:-1]
    logged = [(float(f"{middle:.6g}"), passed) for middle, passed in zip(middles, expected.passes)]
    assert bisect.replay("D", *WINDOW, logged) == expected
    with pytest.raises(SearchError, match="step 3 tried"):  # a step that moved the wrong way
        bisect.replay("D", *WINDOW, [*logged[:2], (logged[2][0] + 0.1e-9, logged[2][1]), *logged[3:]])
    with pytest.raises(SearchError, match="11 steps, not 12"):
        bisect.replay("D", *WINDOW, logged[:-1])
