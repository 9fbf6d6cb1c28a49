"""Session on a switch inverter."""

import math

import pytest
from conftest import need

from grims.char import corners, deck, session
from grims.char.measure import Log, MeasureError

SWITCH = {
    "name": "char_switch",
    "netlist": "tests/cases/char/char_switch.spice",
    "pins": {"A": {"direction": "input"}, "Y": {"direction": "output", "function": "!A"}},
    "leakage": [("!A", {"A": 0}), ("A", {"A": 1})],
    "arcs": [{"related_pin": "A", "pin": "Y", "timing_sense": "negative_unate", "timing_type": "combinational", "side": {}}],
    # Time constants of 20 ps and more: 4 or more time steps at the largest step (5 ps, from 0.01 ns)
    "index_slew_ns": (0.01, 0.1),
    "index_load_pf": (0.02, 0.1),
    "drive_ohms": 1.5e3,
    "own_load_pf": 0.0,
    "capacitance_point": (0, 0),
}
WAVEFORM = [[0, 0], [0.3, 0.2], [0.8, 0.5], [1.3, 0.8], [2.5, 1]]

# Expect closed-form figures. The supply gives C vdd^2 on a rising output and nothing on a falling one,
# so the cell's own energy is 0; delay is RC ln 2, slew RC ln 4, leakage vdd^2 / Roff of the open switch.
OHMS, INPUT_PF, VDD = 1e3, 0.002, 1.8


@pytest.fixture(scope="module")
def ran(tmp_path_factory, progress):
    need("ngspice")
    corner = corners.corner("tt_025C_1v80")
    assert corner.vdd == VDD  # the switch's thresholds are set for 1.8 V
    with progress("ngspice: characterising the switch inverter at tt"):
        found, one = session.run(corner, [SWITCH], WAVEFORM, tmp_path_factory.mktemp("switch"))
    return found["char_switch"], one


def test_one_thread_spiceinit(ran):
    text = (ran[1].folder / ".spiceinit").read_text()
    assert "set num_threads=1" in text and "set ngbehavior=hsa" in text and "set ng_nomodcheck" in text


def test_energy_is_c_vdd_squared(ran):
    """The supply gives C vdd^2 on the output's rise and 0 on its fall; the cell's own energy is 0 both ways.
    5 % of C vdd^2 catches a factor of 2 (C vdd^2 / 2) and a swapped edge."""
    results, one = ran
    arc = results["arcs"][0]
    raw = session.raw_energies(one.plans[0], Log(one.log.read_text()))
    for i in range(2):
        for j, load_pf in enumerate(SWITCH["index_load_pf"]):
            whole_pj = load_pf * VDD ** 2
            assert raw[0, i, j, 1] * 1e12 == pytest.approx(whole_pj, rel=0.05)
            assert abs(raw[0, i, j, 0] * 1e12) < 0.05 * whole_pj
            assert abs(arc["rise_energy_pj"][i][j]) < 0.05 * whole_pj
            assert abs(arc["fall_energy_pj"][i][j]) < 0.05 * whole_pj


def test_delay_and_slew_are_rc(ran):
    arc = ran[0]["arcs"][0]
    for i in range(2):
        for j, load_pf in enumerate(SWITCH["index_load_pf"]):
            tau_ns = OHMS * load_pf * 1e-12 * 1e9
            for edge in ("rise", "fall"):
                assert arc[f"cell_{edge}"][i][j] == pytest.approx(tau_ns * math.log(2), rel=0.03)
                assert arc[f"{edge}_transition"][i][j] == pytest.approx(tau_ns * math.log(4), rel=0.03)


def test_input_capacitance_and_leakage(ran):
    results = ran[0]
    assert results["pins"]["A"]["rise_capacitance_pf"] == pytest.approx(INPUT_PF, rel=0.01)
    assert results["pins"]["A"]["fall_capacitance_pf"] == pytest.approx(INPUT_PF, rel=0.01)
    # A linear capacitor draws the same charge per volt to its 50 % crossing as over its swing.
    assert results["pins"]["A"]["capacitance_pf"] == pytest.approx(INPUT_PF, rel=0.01)
    # A low: the pull-down is open (2 Tohm); A high: the pull-up is open (1 Tohm)
    assert results["leakage"] == [{"when": "!A", "power_nw": pytest.approx(VDD ** 2 / 2e12 * 1e9, rel=0.01)},
                                  {"when": "A", "power_nw": pytest.approx(VDD ** 2 / 1e12 * 1e9, rel=0.01)}]


def test_window_too_short_is_an_error(tmp_path):
    """A settling rule that gives the output 10 ohm: the crossing comes after the window ends."""
    need("ngspice")
    wrong = SWITCH | {"drive_ohms": 10.0}
    with pytest.raises(MeasureError, match="outside its window|not settled"):
        session.run(corners.corner("tt_025C_1v80"), [wrong], WAVEFORM, tmp_path)


def test_plan_follows_the_settling_rule(ran):
    plan = ran[1].plans[0]
    first, second = plan.middles
    for point in plan.points:
        tau = SWITCH["drive_ohms"] * point.load
        assert point.window == pytest.approx(deck.ramp(WAVEFORM, point.slew) + deck.SETTLE_TAUS * tau)
        start1, end1 = plan.window(point, 0)
        start2, end2 = plan.window(point, 1)
        assert start1 >= deck.SETTLE_OFFSET * (1 - 1e-9) and end1 <= start2 and end2 <= plan.stop
    text = (ran[1].folder / "char_switch.cir").read_text()
    assert text.count("\nvdd_") == len(plan.points)  # a supply source per copy
    includes = [line.split('"')[1] for line in text.splitlines() if line.startswith((".include", ".lib"))]
    assert includes and not any(path.startswith("/") for path in includes)  # relative, or through $PDK_ROOT
