"""Flop clock-scheme bench."""

import math
import re

import numpy as np
import pytest

from grims.char import corners
from grims.char.measure import Log, MeasureError
from grims.char.waveform import read as read_waveform
from grims.study import flopclock
from conftest import ROOT, need, pdk_root

STEPS = flopclock.BISECTION_STEPS
WINDOW = 1e-9
RESOLUTION = 2 * WINDOW / 2 ** STEPS
# A made-up edge shape, so that the tests need no build/char/waveform.json.
POINTS = [[0.0, 0.0], [0.2, 0.1], [0.4, 0.2], [0.9, 0.5], [1.4, 0.8], [1.8, 0.9], [2.4, 1.0]]
CASE = flopclock.Candidate("case", "inv_cap", "tests/cases/clocknet/inv_cap.spice", flopclock.OURS_PINS,
                           "a known clock load")


def counted(passes):
    calls = []

    def wrapped(x):
        calls.append(x)
        return passes(x)
    return wrapped, calls


# ---------------------------------------------------------------- bisection

@pytest.mark.parametrize("edge", [-0.7e-9, -0.123e-9, 0.0, 0.3337e-9, 0.95e-9])
def test_setup_direction_finds_a_known_edge(edge):
    """Setup: passes while the data comes before edge; the search moves later until it fails."""
    passes, calls = counted(lambda x: x <= edge)
    found = flopclock.bisect(passes, -WINDOW, WINDOW)
    assert found.status == "found" and len(calls) == 2 + STEPS
    assert found.passing <= edge < found.failing
    assert found.failing - found.passing == pytest.approx(RESOLUTION)


@pytest.mark.parametrize("edge", [-0.7e-9, -0.05e-9, 0.41e-9])
def test_hold_direction_finds_a_known_edge(edge):
    """Hold: passes while the data changes after edge; the search moves earlier until it fails."""
    passes, calls = counted(lambda x: x >= edge)
    found = flopclock.bisect(passes, WINDOW, -WINDOW)
    assert found.status == "found" and len(calls) == 2 + STEPS
    assert found.failing < edge <= found.passing
    assert found.passing - found.failing == pytest.approx(RESOLUTION)


@pytest.mark.parametrize("start, stop", [(-WINDOW, WINDOW), (WINDOW, -WINDOW)])
def test_never_fails_is_no_number(start, stop):
    found = flopclock.bisect(lambda x: True, start, stop)
    assert found.status == "none in window (never fails)" and not found.found and found.failing is None


@pytest.mark.parametrize("start, stop", [(-WINDOW, WINDOW), (WINDOW, -WINDOW)])
def test_always_fails_is_no_number(start, stop):
    found = flopclock.bisect(lambda x: False, start, stop)
    assert found.status == "none in window (always fails)" and not found.found and found.passing is None


def test_hold_race_bounds():
    def timing(hold_rise, hold_fall):
        search = lambda ps, status="found": {"ps": ps, "status": status}
        return {"tcq_rise_ps": 200.0, "tcq_fall_ps": 150.0,
                "searches": {"hold_rise": search(*hold_rise), "hold_fall": search(*hold_fall)}}
    assert flopclock.hold_race(timing((-80.0,), (-130.0,)))["margin_ps"] == pytest.approx(230.0)
    never = (None, "none in window (never fails)")
    always = (None, "none in window (always fails)")
    assert flopclock.hold_race(timing(never, never)) == {"margin_ps": None, "bound": "> 1150.0 ps (hold below -1000 ps)"}
    assert flopclock.hold_race(timing((-80.0,), always))["margin_ps"] is None


# ---------------------------------------------------------------- edges

def crossing(pairs, level):
    times, volts = np.array(pairs).T
    rising = volts[-1] > volts[0]
    return float(np.interp(level, volts if rising else volts[::-1], times if rising else times[::-1]))


@pytest.mark.parametrize("rising", [1, 0])
def test_edges_have_the_slew_and_middle(rising):
    vdd = 1.8
    pairs = flopclock.pwl_pairs(POINTS, vdd, 1 - rising, [(5e-9, rising)])
    lower, upper = (0.2, 0.8) if rising else (0.8, 0.2)
    assert abs(crossing(pairs[1:], upper * vdd) - crossing(pairs[1:], lower * vdd)) == pytest.approx(flopclock.SLEW)
    assert crossing(pairs[1:], 0.5 * vdd) == pytest.approx(5e-9)


def test_overlapping_edges_refused():
    with pytest.raises(ValueError):
        flopclock.pwl_pairs(POINTS, 1.8, 0, [(1e-9, 1), (1.05e-9, 0)])
    with pytest.raises(ValueError):
        flopclock.pwl_pairs(POINTS, 1.8, 0, [(1e-9, 0)])  # no change of level


# ---------------------------------------------------------------- energy parsing

def fake_log(lines, corner, states, change=None):
    """A log in which every measure of the deck gives a plausible value; change {name: text} overrides."""
    out = []
    stored = {tag: flopclock.final(levels["D"]) for tag, levels in states}
    for line in lines:
        match = re.match(r"\.meas tran (\S+) (INTEG|AVG|FIND)\s.*?(?:FROM=(\S+) TO=(\S+)|AT=(\S+))", line)
        if not match:
            continue
        name, kind = match[1], match[2]
        if change and name in change:
            out.append(change[name])
        elif kind == "FIND":
            tag = name.split("_", 1)[1]
            out.append(f"{name} = {corner.vdd * stored[tag]:.6g}")
        else:
            value = {"INTEG": -1e-24 if name.startswith("net") else -2e-15, "AVG": -1e-12}[kind]
            out.append(f"{name} = {value:g} from= {match[3]} to= {match[4]}")
    return "\n".join(out) + "\n"


@pytest.fixture
def deck(tmp_path):
    corner = corners.corner("tt_025C_1v80")
    lines, control, states, _ = flopclock.energy_deck(CASE, corner, POINTS, tmp_path)
    return corner, lines, states


def test_energy_parses_a_whole_log(deck):
    corner, lines, states = deck
    found = flopclock.read_energy(Log(fake_log(lines, corner, states)), corner, states, CASE, points=POINTS)
    assert set(found) == {"d0", "d1"}
    assert all(math.isfinite(state["E_total_fj"]) for state in found.values())


@pytest.mark.parametrize("text", ["e_vclk_d1 = failed", "Error: measure  e_vclk_d1  INTEG : out of interval",
                                  "e_vclk_d1 = 1.2.3e-15 from= 0 to= 1", "e_vclk_d1 = nan from= 0 to= 1"])
def test_energy_refuses_a_failed_or_garbled_measure(deck, text):
    corner, lines, states = deck
    with pytest.raises(MeasureError, match="e_vclk_d1"):
        flopclock.read_energy(Log(fake_log(lines, corner, states, {"e_vclk_d1": text})), corner, states, CASE,
                              points=POINTS)


def test_energy_refuses_a_missing_measure_and_a_wrong_window(deck):
    corner, lines, states = deck
    with pytest.raises(MeasureError, match="missing"):
        flopclock.read_energy(Log(fake_log(lines, corner, states, {"qup2_d0": ""})), corner, states, CASE, points=POINTS)
    with pytest.raises(MeasureError, match="not"):
        flopclock.read_energy(Log(fake_log(lines, corner, states, {"e_vdd_d0": "e_vdd_d0 = -1e-15 from= 0 to= 1e-9"})),
                              corner, states, CASE, points=POINTS)


def test_a_flop_that_loses_its_state_gives_no_figure(deck):
    corner, lines, states = deck
    found = flopclock.read_energy(Log(fake_log(lines, corner, states, {"ql_d1": "ql_d1 = 0.3"})), corner, states, CASE,
                                  points=POINTS)
    assert "flop_failure" in found["d1"] and "E_total_fj" not in found["d1"]


# ---------------------------------------------------------------- the bench against closed-form figures

# sky130 nfet_01v8 / pfet_01v8 gate oxide 4.148 nm: Cox = 3.9 e0 / tox = 8.33 fF/um2
COX_FF_PER_UM2 = 3.9 * 8.854e-3 / 4.148e-3


def test_clock_energy_of_a_known_capacitor():
    """inv_cap: 10 fF on CLK, a minimum inverter (W 0.42 um, L 0.15 um each), 20 fF on its output ckb.
    In closed form, per cycle at 1.8 V: E_vclk = 20 fF vdd^2 = 64.8 fJ, plus the inverter's drain overlap;
    E_pin = (10 fF + the inverter's gates, 2 W L Cox = 1.05 fF) vdd^2 = 35.8 fJ. Both within 5 %:
    a factor of 2 anywhere (a half-swing charge, a missed or doubled cycle) fails."""
    need("ngspice")
    pdk_root()
    corner = corners.corner("tt_025C_1v80")
    points = read_waveform(ROOT / "build/char/waveform.json") if (ROOT / "build/char/waveform.json").exists() else POINTS
    found = flopclock.run_energy(CASE, corner, points, ROOT / "build/flopclock/test_inv_cap")
    vdd2 = corner.vdd ** 2
    gates = 2 * 0.42 * 0.15 * COX_FF_PER_UM2
    assert found["clock_inverters"] == ["CLK->ckb (1n 1p)"]
    for tag, state in found["states"].items():
        assert state["E_vclk_fj"] == pytest.approx(20 * vdd2, rel=0.05), tag
        assert state["E_vclk_fj"] > 20 * vdd2, tag  # the inverter adds, never takes away
        assert state["E_pin_fj"] == pytest.approx((10 + gates) * vdd2, rel=0.05), tag
        assert abs(state["E_vdd_fj"]) < 0.5, tag  # Q's inverters are idle
        assert state["E_total_fj"] == pytest.approx(state["E_vclk_fj"] + state["E_pin_fj"] + state["E_vdd_fj"]
                                                    + state["E_data_fj"])
        # an ideal source gets its charge back: its net work is far below C vdd^2
        assert abs(state["E_pin_net_fj"]) < 0.2 * state["E_pin_fj"], tag
