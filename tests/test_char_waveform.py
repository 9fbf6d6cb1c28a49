"""Input edge shapes."""

import numpy as np
import pytest

from grims.char.waveform import LEVELS, check, normalise, scaled_edge

# 20 % at t = 1, 50 % at 1.5, 80 % at 4: an edge that is fast below the middle and slow above it.
ASYMMETRIC = [[0, 0], [1, 0.2], [1.5, 0.5], [4, 0.8], [6, 1]]


def crossings(times, volts, marks):
    """Times at which a monotonic PWL crosses each mark, as ngspice reads it (linear between points)."""
    order = np.argsort(volts)
    return [float(np.interp(mark, np.array(volts)[order], np.array(times)[order])) for mark in marks]


def test_scaled_edge_rising_hand_case():
    times, shares = scaled_edge(ASYMMETRIC, 0.3e-9, 1)
    # scale = 0.3 ns / (4 - 1) = 0.1 ns a unit, centred at t = 1.5
    assert times == pytest.approx([-0.15e-9, -0.05e-9, 0, 0.25e-9, 0.45e-9], abs=1e-18)
    assert list(shares) == [0, 0.2, 0.5, 0.8, 1]
    vdd = 1.8
    t20, t50, t80 = crossings(times, vdd * shares, [0.2 * vdd, 0.5 * vdd, 0.8 * vdd])
    assert (t20, t50, t80) == pytest.approx((-0.05e-9, 0, 0.25e-9), abs=1e-18)
    assert t80 - t20 == pytest.approx(0.3e-9, abs=1e-18)


def test_scaled_edge_falling_is_the_mirror():
    """V = vdd (1 - share): 80 % of vdd is passed at share 0.2, 20 % at share 0.8."""
    times, shares = scaled_edge(ASYMMETRIC, 0.3e-9, 0)
    vdd = 1.6
    volts = vdd * (1 - shares)
    t80, t50, t20 = crossings(times, volts, [0.8 * vdd, 0.5 * vdd, 0.2 * vdd])
    assert (t80, t50, t20) == pytest.approx((-0.05e-9, 0, 0.25e-9), abs=1e-18)
    assert abs(t20 - t80) == pytest.approx(0.3e-9, abs=1e-18)


def test_scaled_edge_interpolates_between_points():
    points = [[0, 0], [2, 0.4], [4, 1]]  # t20 = 1, t50 = 2.333, t80 = 3.333
    times, _ = scaled_edge(points, 1e-9, 1)
    unit = 1e-9 / (10 / 3 - 1)
    assert times == pytest.approx([-7 / 3 * unit, -1 / 3 * unit, 5 / 3 * unit], rel=1e-12)


def test_scaled_edge_derate_and_floor():
    times, _ = scaled_edge(ASYMMETRIC, 0.3e-9, 1, derate=0.5)
    assert times[3] - times[1] == pytest.approx(0.15e-9, abs=1e-18)
    times, _ = scaled_edge(ASYMMETRIC, 0.0, 1)  # signoff's floor: 0.1 ps
    assert times[3] - times[1] == pytest.approx(1e-13, abs=1e-22)


def test_normalise_a_straight_edge():
    """A straight edge: t = share. Ends extrapolate to 0 and 1; t(0.8) - t(0.2) = 1 after scaling."""
    points = normalise([level for level in LEVELS[1:-1]])
    times = [time for time, _ in points]
    assert [share for _, share in points] == list(LEVELS)
    assert times[0] == 0 and times[-1] == pytest.approx(1 / 0.6, rel=1e-3)
    assert times[LEVELS.index(0.8)] - times[LEVELS.index(0.2)] == pytest.approx(1, rel=1e-3)
    assert all(float(f"{time:.4g}") == time for time in times)  # 4 significant digits


def test_normalise_extrapolates_ends_from_the_nearest_two():
    inner = [2.0 + (level - 0.02) * 10 for level in LEVELS[1:-1]]  # straight, 10 units a share
    inner[-1] += 0.3  # the 0.98 point late: the 1 end follows the 0.95-0.98 slope
    points = normalise(inner)
    scale = (inner[LEVELS.index(0.8) - 1] - inner[LEVELS.index(0.2) - 1])
    first = inner[0] - 0.02 * 10
    last = inner[-1] + 0.02 * (inner[-1] - inner[-2]) / 0.03
    assert points[-1][0] == pytest.approx((last - first) / scale, rel=1e-3)


@pytest.mark.parametrize("points", [
    [[0, 0], [1, 0.5], [1, 1]],  # time not increasing
    [[0, 0], [1, 0.6], [2, 0.5], [3, 1]],  # share not increasing
    [[0, 0.1], [1, 1]],  # not from 0
    [[0, 0], [1, 0.9]],  # not to 1
    [[0, 0], [1, float("nan")], [2, 1]],
    [[0, 0], [1]],
    "points",
])
def test_check_refuses_what_signoff_refuses(points):
    with pytest.raises(ValueError):
        check(points)


def test_normalise_refuses_crossings_out_of_order():
    inner = [float(level) for level in LEVELS[1:-1]]
    inner[3], inner[4] = inner[4], inner[3]
    with pytest.raises(ValueError):
        normalise(inner)


def test_mean_shape_of_two_normalised_edges():
    from grims.char.waveform import mean_shape
    slow_tail = [[0.0, 0.0], [0.2, 0.2], [0.5, 0.5], [1.2, 0.8], [2.0, 1.0]]
    quick_tail = [[0.0, 0.0], [0.4, 0.2], [0.9, 0.5], [1.4, 0.8], [1.6, 1.0]]
    assert mean_shape(slow_tail, quick_tail) == [[0.0, 0.0], [0.3, 0.2], [0.7, 0.5], [1.3, 0.8], [1.8, 1.0]]
    assert mean_shape(quick_tail, slow_tail) == mean_shape(slow_tail, quick_tail)


def test_mean_shape_refuses_other_levels():
    from grims.char.waveform import mean_shape
    with pytest.raises(ValueError):
        mean_shape([[0.0, 0.0], [0.2, 0.2], [0.5, 0.5], [1.2, 0.8], [2.0, 1.0]],
                   [[0.0, 0.0], [0.2, 0.3], [0.5, 0.5], [1.2, 0.8], [2.0, 1.0]])
