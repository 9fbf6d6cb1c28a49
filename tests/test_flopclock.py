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


# ---------------------------------------------------------------- hold-race verdict

@pytest.mark.parametrize("race, ok", [
    ({"margin_ps": 0.1, "bound": None}, True),
    ({"margin_ps": -0.1, "bound": None}, False),
    ({"margin_ps": 0.0, "bound": None}, False),
    ({"margin_ps": math.nan, "bound": None}, False),
    ({"margin_ps": "208.6", "bound": None}, False),
    ({"margin_ps": None, "bound": "> 1150.0 ps (hold below -1000 ps)"}, True),
    ({"margin_ps": None, "bound": "> -0.1 ps (hold below -1000 ps)"}, False),
    ({"margin_ps": None, "bound": "< -812.5 ps (hold above +1000 ps)"}, False),
    ({"margin_ps": None, "bound": "> twelve ps"}, False),
    ({"margin_ps": None, "bound": None}, False),
    ({}, False)])
def test_hold_race_verdict(race, ok):
    passed, reason = flopclock.hold_race_verdict(race)
    assert passed is ok
    assert (reason is None) is ok


# ---------------------------------------------------------------- judging one timing point

VDD = 1.8


def point_log(qold, qhigh, qend, tcq="1.9e-10", top=None, bottom=None):
    lines = [f"qold = {qold}", f"qhigh = {qhigh}", f"qend = {qend}",
             "tcq = failed" if tcq is None else f"tcq = {tcq} targ= 1 trig= 1"]
    if top is not None:
        lines.append(f"qtop = {top} at= 1e-8")
    if bottom is not None:
        lines.append(f"qbottom = {bottom} at= 1e-8")
    return Log("\n".join(lines) + "\n")


@pytest.mark.parametrize("old", [0, 1])
def test_a_held_q_passes_only_within_its_disturbance_limit(old):
    rail, limit = VDD * old, flopclock.DISTURBANCE * VDD
    toward = -1 if old else 1  # into the supply range
    for glitch, ok in ((limit - 1e-3, True), (limit + 1e-3, False)):
        extreme = rail + toward * glitch
        top, bottom = (rail, extreme) if old else (extreme, rail)
        got = flopclock.judged(point_log(rail, rail, rail, None, top, bottom), VDD, old, old, "case")
        assert got["pass"] is ok, glitch
        assert got["disturbance"] == pytest.approx(glitch)


def test_a_held_q_that_keeps_its_value_half_a_cycle_fails():
    got = flopclock.judged(point_log(0.0, 0.0, VDD, "1.5e-8", VDD, 0.0), VDD, 0, 0, "case")
    assert got["pass"] is False


def test_an_overshoot_past_the_rail_counts_as_disturbance():
    got = flopclock.judged(point_log(VDD, VDD, VDD, None, VDD + 0.19, VDD), VDD, 1, 1, "case")
    assert got["pass"] is False


@pytest.mark.parametrize("top, bottom", [(None, 0.0), ("failed", 0.0), ("0.0.1", 0.0), ("nan", 0.0), (0.0, 0.05)])
def test_a_held_q_with_a_missing_or_garbled_extreme_is_refused(top, bottom):
    text = point_log(0.0, 0.0, 0.0, None, top, bottom)
    if top == "failed":
        text = Log("qold = 0\nqhigh = 0\nqend = 0\ntcq = failed\nqtop = failed\nqbottom = 0 at= 1e-8\n")
    with pytest.raises(MeasureError):
        flopclock.judged(text, VDD, 0, 0, "case")


def test_a_capture_with_no_crossing_is_refused():
    with pytest.raises(MeasureError, match="no crossing"):
        flopclock.judged(point_log(0.0, VDD, VDD, None), VDD, 0, 1, "case")
    assert flopclock.judged(point_log(0.0, VDD, VDD), VDD, 0, 1, "case")["pass"] is True
    assert flopclock.judged(point_log(0.0, 0.9 * VDD - 1e-3, VDD), VDD, 0, 1, "case")["pass"] is False


def test_enable_outcomes():
    """Setup sees the new DE level, hold the old one; DE high captures D, DE low keeps Q."""
    assert flopclock.enable_outcome("setup", 1, 1) == (0, 1)
    assert flopclock.enable_outcome("setup", 0, 1) == (0, 0)
    assert flopclock.enable_outcome("hold", 1, 0) == (1, 1)
    assert flopclock.enable_outcome("hold", 0, 0) == (1, 0)


def test_enable_waves():
    plan = flopclock.TimingPlan()
    rising = flopclock.enable_waves(POINTS, VDD, plan, 1, 1, -0.2e-9)
    assert rising["vd"][0] == (0.0, 0.0) and rising["vd"][-1][1] == pytest.approx(VDD)
    assert crossing(rising["vd"][1:], VDD / 2) == pytest.approx(plan.first + 0.65 * plan.period)
    de = rising["vde"]
    assert de[0] == (0.0, VDD) and de[-1][1] == pytest.approx(VDD)
    assert min(v for _, v in de) == pytest.approx(0.0)
    falling = flopclock.enable_waves(POINTS, VDD, plan, 0, 0, 0.3e-9)
    assert falling["vde"][-1][1] == pytest.approx(0.0)
    assert crossing(falling["vde"][1:], VDD / 2) == pytest.approx(plan.edge + 0.3e-9)


# ---------------------------------------------------------------- recirculation verdict

def held_log(change=None, start=(0.0, VDD), top=(0.004, VDD + 0.002), bottom=(-0.003, VDD - 0.006)):
    values = {}
    for value in (0, 1):
        values[f"start{value}"] = f"{start[value]}"
        values[f"top{value}"] = f"{top[value]} at= 1e-7"
        values[f"bottom{value}"] = f"{bottom[value]} at= 1e-7"
    values.update(change or {})
    return Log("".join(f"{name} = {text}\n" for name, text in values.items() if text is not None))


def test_recirculation_passes_a_quiet_q():
    found = flopclock.recirculation_verdict(held_log(), VDD, 24)
    assert found["pass"] and found["stored"]["1"]["disturbance_mv"] == pytest.approx(6.0)


@pytest.mark.parametrize("change, ok", [
    ({"top0": f"{0.1 * VDD - 1e-3} at= 1e-7"}, True),
    ({"top0": f"{0.1 * VDD + 1e-3} at= 1e-7"}, False),
    ({"bottom0": f"{-0.1 * VDD - 1e-3} at= 1e-7"}, False),
    ({"bottom1": f"{0.9 * VDD + 1e-3} at= 1e-7"}, True),
    ({"bottom1": f"{0.9 * VDD - 1e-3} at= 1e-7"}, False),
    ({"top1": f"{1.1 * VDD + 1e-3} at= 1e-7"}, False),
    ({"start1": f"{0.9 * VDD - 1e-3}"}, False)])
def test_recirculation_limit(change, ok):
    found = flopclock.recirculation_verdict(held_log(change), VDD, 24)
    assert found["pass"] is ok, found["wrong"]


@pytest.mark.parametrize("change", [{"top1": None}, {"bottom0": "failed"}, {"start0": "0..2"}, {"top0": "inf at= 1"},
                                    {"top0": "-0.01 at= 1e-7", "bottom0": "0.01 at= 1e-7"}])
def test_recirculation_refuses_a_missing_or_garbled_measure(change):
    with pytest.raises(MeasureError):
        flopclock.recirculation_verdict(held_log(change), VDD, 24)


@pytest.mark.parametrize("cycles", [19, 0, None, 24.0])
def test_recirculation_needs_twenty_whole_cycles(cycles):
    with pytest.raises(flopclock.BenchError):
        flopclock.recirculation_verdict(held_log(), VDD, cycles)
    assert flopclock.recirculation_verdict(held_log(), VDD, 20)["pass"]


# ---------------------------------------------------------------- chain verdict

def chain_log(change=None):
    values = {}
    for k in range(1, len(flopclock.CHAIN_D)):
        for when, _ in flopclock.chain_checks(k):
            values[f"q1_{k}_{when}"] = f"{VDD * flopclock.CHAIN_D[k]}"
            values[f"q2_{k}_{when}"] = f"{VDD * flopclock.CHAIN_D[k - 1]}"
    values.update(change or {})
    return Log("".join(f"{name} = {text}\n" for name, text in values.items() if text is not None))


def test_chain_passes_a_shifting_pair():
    assert flopclock.chain_wrong(chain_log(), VDD) == []


@pytest.mark.parametrize("change, ok", [
    ({"q2_2_end": f"{0.9 * VDD + 1e-3}"}, True),  # CHAIN_D[1] = 1
    ({"q2_2_end": f"{0.9 * VDD - 1e-3}"}, False),
    ({"q1_2_high": f"{0.1 * VDD - 1e-3}"}, True),  # CHAIN_D[2] = 0
    ({"q1_2_high": f"{0.1 * VDD + 1e-3}"}, False)])
def test_chain_limit(change, ok):
    assert (flopclock.chain_wrong(chain_log(change), VDD) == []) is ok


@pytest.mark.parametrize("change", [{"q2_4_end": None}, {"q1_1_high": "failed"}, {"q2_3_high": "1.8V"}])
def test_chain_refuses_a_missing_or_garbled_measure(change):
    with pytest.raises(MeasureError):
        flopclock.chain_wrong(chain_log(change), VDD)


def test_scan_chain_deck_feeds_d_the_opposite_of_si(monkeypatch, tmp_path):
    """On the scan path, D1 carries the opposite of SI1 and D2 carries SI1 (the opposite of Q1's old value),
    SE is high and DE is high, so a flop that takes D fails."""
    decks = []

    def fake_batch(folder, name, lines, control):
        decks.append(lines)
        return chain_log()
    monkeypatch.setattr(flopclock, "batch", fake_batch)
    corner = corners.corner("tt_025C_1v80")
    found = flopclock.chain(flopclock.ENABLED, flopclock.DRAWN, "SI", corner, POINTS, tmp_path)
    assert found["pass"] and found["flops"] == ["E", "G_drawn"]
    lines = decks[0]
    assert "xf1 clk dn1 vdd se d1 0 0 vdd vdd q1 sedff_gated" in lines
    assert "xf2 clk d1 se q1 0 0 vdd vdd q2 sdff_drawn" in lines
    assert f"vse se 0 {corner.vdd:g}" in lines
    with pytest.raises(ValueError):
        flopclock.chain(flopclock.ENABLED, flopclock.DRAWN, "DE", corner, POINTS, tmp_path)


def test_enable_benches_refuse_a_flop_without_de(tmp_path):
    corner = corners.corner("ss_100C_1v60")
    with pytest.raises(flopclock.BenchError, match="no DE pin"):
        flopclock.run_recirculation(flopclock.DRAWN, corner, POINTS, tmp_path)
    with pytest.raises(flopclock.BenchError, match="no DE pin"):
        flopclock.run_enable(flopclock.DRAWN, corner, POINTS, tmp_path)


# ---------------------------------------------------------------- enable benches in ngspice

def case(key, subckt):
    return flopclock.Candidate(key, subckt, f"tests/cases/flopclock/{subckt}.spice", flopclock.ENABLED.pins, key)


def test_recirculation_catches_a_net_joined_to_d(progress):
    """The first netlist of grims12t_sedff_1 joined its AOI node d to pin D: Q cannot hold."""
    need("ngspice")
    pdk_root()
    corner = corners.corner("tt_025C_1v80")
    with progress("ngspice: recirculation of sedff_d_joined at tt, 20 cycles"):
        found = flopclock.run_recirculation(case("joined", "sedff_d_joined"), corner, POINTS,
                                            ROOT / "build/flopclock/test_d_joined", cycles=20)
    assert found["pass"] is False
    assert max(s["disturbance_mv"] for s in found["stored"].values()) > 0.5 * corner.vdd * 1e3


def test_scan_chain_catches_d_and_si_exchanged(progress):
    need("ngspice")
    pdk_root()
    corner = corners.corner("tt_025C_1v80")
    with progress("ngspice: scan chain sdff_drawn -> sedff_gated at tt"):
        good = flopclock.chain_from_drawn(flopclock.ENABLED, corner, POINTS, ROOT / "build/flopclock/test_chain_good")
    with progress("ngspice: scan chain sdff_drawn -> sedff_scan_swapped at tt"):
        bad = flopclock.chain_from_drawn(case("swapped", "sedff_scan_swapped"), corner, POINTS,
                                         ROOT / "build/flopclock/test_chain_swapped")
    assert good["pass"], good["wrong"]
    assert not bad["pass"] and all(line.startswith("q2") for line in bad["wrong"])


# ---------------------------------------------------------------- counted bisection

def test_counted_bisection_takes_the_fixed_count():
    tried = []

    def passes(offset):
        tried.append(offset)
        return offset <= -100e-12

    found = flopclock.counted_bisect(passes, -flopclock.WINDOW, flopclock.WINDOW, tried)
    assert found.found and len(tried) == 2 + flopclock.BISECTION_STEPS


def test_counted_bisection_refuses_a_miscount():
    tried = []

    def passes(offset):
        tried.extend([offset, offset])  # each transient logged twice
        return offset <= -100e-12

    with pytest.raises(flopclock.BenchError, match="transients, not"):
        flopclock.counted_bisect(passes, -flopclock.WINDOW, flopclock.WINDOW, tried)
