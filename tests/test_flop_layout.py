"""Flop clock bench after layout."""

import os
import re

import pytest

from grims.char import corners
from grims.char.measure import Log, MeasureError
from grims.char.waveform import read as read_waveform
from grims.study import flop_layout as fl
from grims.study.flopclock import BenchError, OURS_PINS
from conftest import ROOT, need, pdk_root

CASES = ROOT / "tests/cases/flop_layout"
CAP_FLOP = fl.Flop("cap", "cap_flop", OURS_PINS, "a known clock load")
INV_CAP = fl.Flop("inv", "inv_cap", OURS_PINS, "a known clock load behind one inverter")
BUFFER = fl.Driver("buffer", CASES / "buffer.spice")
# A made-up edge shape, so that the tests need no build/char/waveform.json.
POINTS = [[0.0, 0.0], [0.2, 0.1], [0.4, 0.2], [0.9, 0.5], [1.4, 0.8], [1.8, 0.9], [2.4, 1.0]]
# sky130 nfet_01v8 / pfet_01v8 gate oxide 4.148 nm: Cox = 3.9 e0 / tox = 8.33 fF/um2
COX_FF_PER_UM2 = 3.9 * 8.854e-3 / 4.148e-3


def edge_points():
    path = ROOT / "build/char/waveform.json"
    return read_waveform(path) if path.exists() else POINTS


# ---------------------------------------------------------------- extracted netlists

def test_a_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="missing.*signoff extract"):
        fl.extracted("sky130_fd_sc_hd__clkbuf_1", folder=tmp_path, layout_files=[])


def test_an_extracted_netlist_older_than_its_layout_fails(tmp_path):
    netlist, layout = tmp_path / "cell.spice", tmp_path / "cell.mag"
    netlist.write_text("* extracted\n")
    layout.write_text("magic\n")
    os.utime(netlist, (1000, 1000))
    os.utime(layout, (2000, 2000))
    with pytest.raises(BenchError, match="older than its layout"):
        fl.extracted("cell", folder=tmp_path, layout_files=[layout])
    os.utime(netlist, (3000, 3000))
    assert fl.extracted("cell", folder=tmp_path, layout_files=[layout]) == netlist


def test_a_cell_with_no_layout_fails(tmp_path):
    (tmp_path / "grims12t_none_1.spice").write_text("* extracted\n")
    with pytest.raises(BenchError, match="no layout"):
        fl.extracted("grims12t_none_1", folder=tmp_path)


def test_clock_net_capacitance_sums_every_capacitor_on_the_net():
    text = (CASES / "cap_flop.spice").read_text()
    sums = fl.net_capacitance(text, "cap_flop", ["CLK", "VPWR", "Q"])
    assert sums["CLK"] == pytest.approx(10e-15)
    assert sums["VPWR"] == pytest.approx(10e-15)
    assert sums["Q"] == 0.0


def test_a_garbled_capacitor_value_fails():
    text = ".subckt c A B\nC1 A B 1.2.3f\n.ends\n"
    with pytest.raises(BenchError, match="C1"):
        fl.net_capacitance(text, "c", ["A"])


# ---------------------------------------------------------------- cases

def test_cases_of_a_flop_with_data_enable():
    flop = fl.FLOPS["sedfxtp"]
    assert [(case.tag, case.kind) for case in fl.cases(flop)] == [
        ("d0de1", "held"), ("d1de1", "held"), ("dtde1", "toggle"), ("d0de0", "held_de0"), ("d1de0", "held_de0")]
    assert [case.tag for case in fl.cases(fl.FLOPS["sdff"])] == ["d0", "d1", "dt"]


def test_toggling_data_changes_every_cycle_and_q_follows():
    toggle = next(case for case in fl.cases(CAP_FLOP) if case.kind == "toggle")
    edges = toggle.levels["D"][1]
    assert [rising for _, rising in edges] == [1, 0, 1, 0, 1, 0]
    assert [want for _, _, want in fl.q_checks(toggle)] == [0, 1, 0, 1]


# ---------------------------------------------------------------- worse state

@pytest.mark.parametrize("figures, pick", [({"d0": 10.0, "d1": 12.5}, "d1"), ({"d0": 12.5, "d1": 10.0}, "d0")])
def test_the_worse_state_is_the_larger(figures, pick):
    assert fl.worse(figures) == pick
    every = fl.cases(CAP_FLOP)
    states = {tag: {"E_flop_fj": value, "E_driver_fj": 1.0, "E_pin_fj": 2.0, "C_pin_ff": 0.5}
              for tag, value in figures.items()}
    held = fl.held_figure(states, every, "held")
    assert held["worse_state"] == pick and held["E_flop_fj"] == 12.5


def test_a_state_that_is_lost_leaves_no_figure():
    every = fl.cases(CAP_FLOP)
    states = {"d0": {"E_flop_fj": 10.0, "E_driver_fj": 1.0, "E_pin_fj": 2.0, "C_pin_ff": 0.5},
              "d1": {"flop_failure": "Q = 0.2 V at qw_d1, expected 1"}}
    held = fl.held_figure(states, every, "held")
    assert held["E_flop_fj"] is None and "d1" in held["flop_failure"]


def test_the_toggle_split_adds_up_and_leaves_no_zero_for_an_unmeasured_part():
    every = fl.cases(CAP_FLOP)
    held = {"E_vdd_fj": 1.0, "E_flop_fj": 20.0, "E_pin_fj": 8.0, "E_vclk_fj": None}
    states = {"d0": held, "d1": {**held, "E_vdd_fj": 3.0},
              "dt": {"E_flop_fj": 48.0, "E_vdd_fj": 40.0, "E_pin_fj": 8.0, "E_vclk_fj": None, "E_driver_fj": 9.0}}
    split = fl.toggle_split(states, every)
    assert split["E_vdd_held_fj"] == 2.0 and split["E_data_fj"] == 38.0
    assert split["E_clock_fj"] + split["E_data_fj"] == pytest.approx(split["E_flop_fj"])
    assert split["E_vclk_fj"] is None and "not measured" in split["note"]


# ---------------------------------------------------------------- log reading

def fake_log(lines, corner, every, change=None):
    """A log in which every measure of the deck gives a plausible value; change {name: text} overrides."""
    wants = {name: want for case in every for name, _, want in fl.q_checks(case)}
    out = []
    for line in lines:
        match = re.match(r"\.meas tran (\S+) (INTEG|AVG|FIND)\s.*?(?:FROM=(\S+) TO=(\S+)|AT=(\S+))", line)
        if not match:
            continue
        name, kind = match[1], match[2]
        if change and name in change:
            out.append(change[name])
        elif kind == "FIND":
            out.append(f"{name} = {corner.vdd * wants[name]:.6g}")
        else:
            pin = name.startswith(("qup", "pinhi"))
            value = {"INTEG": 2e-15 if pin else -2e-15, "AVG": 1e-13 if pin else -1e-12}[kind]
            out.append(f"{name} = {value:g} from= {match[3]} to= {match[4]}")
    return "\n".join(out) + "\n"


@pytest.fixture
def deck(tmp_path):
    corner = corners.corner("tt_025C_1v80")
    lines, _, every, facts = fl.energy_deck(CAP_FLOP, CASES / "cap_flop.spice", BUFFER, corner, POINTS, tmp_path)
    assert facts["inverters"] is None and "no CMOS inverter" in facts["rewrite"]
    return corner, lines, every


def read(corner, lines, every, change=None):
    return fl.read_energy(Log(fake_log(lines, corner, every, change)), corner, every, POINTS, split=False)


def test_a_whole_log_is_read(deck):
    found = read(*deck)
    assert set(found) == {"d0", "d1", "dt"}
    assert all(state["E_vclk_fj"] is None and state["E_flop_fj"] > 0 for state in found.values())


@pytest.mark.parametrize("text", ["e_vdd_d1 = failed", "Error: measure  e_vdd_d1  INTEG : out of interval",
                                  "e_vdd_d1 = 1.2.3e-15 from= 0 to= 1", "e_vdd_d1 = nan from= 0 to= 1"])
def test_a_failed_or_garbled_measure_fails(deck, text):
    with pytest.raises(MeasureError, match="e_vdd_d1"):
        read(*deck, change={"e_vdd_d1": text})


@pytest.mark.parametrize("name", ["qup1_dt", "pinhi_d0", "e_vdrv_d1", "q3_dt"])
def test_a_missing_measure_fails(deck, name):
    with pytest.raises(MeasureError, match="missing"):
        read(*deck, change={name: ""})


def test_a_wrong_window_and_a_negative_pin_charge_fail(deck):
    with pytest.raises(MeasureError, match="not"):
        read(*deck, change={"e_vdd_d0": "e_vdd_d0 = -1e-15 from= 0 to= 1e-9"})
    corner, lines, every = deck
    negative = {f"qup{k}_d0": line.replace("2e-15", "-2e-15") for k in range(4)
                for line in fake_log(lines, corner, every).splitlines() if line.startswith(f"qup{k}_d0 ")}
    with pytest.raises(MeasureError, match="CLK pin drew"):
        read(*deck, change=negative)


def test_q_that_does_not_follow_d_is_a_flop_failure(deck):
    found = read(*deck, change={"q3_dt": "q3_dt = 0.9"})
    assert "flop_failure" in found["dt"] and "E_flop_fj" not in found["dt"]


# ---------------------------------------------------------------- the bench against hand calculations

def test_pin_energy_of_a_known_capacitor(tmp_path):
    """cap_flop: 10 fF on CLK and nothing else clocked. In closed form, per cycle at 1.8 V:
    E_pin = 10 fF x 3.24 V^2 = 32.4 fJ, within 5 % (a factor of 2 fails), and no VDD energy."""
    need("ngspice")
    pdk_root()
    corner = corners.corner("tt_025C_1v80")
    found = fl.run_flop(CAP_FLOP, CASES / "cap_flop.spice", BUFFER, corner, edge_points(), tmp_path)
    hand = 10 * corner.vdd ** 2
    assert found["clock_inverters"] is None and found["extracted_ff"] == {"CLK": pytest.approx(10.0)}
    for tag, state in found["states"].items():
        print(f"cap_flop {tag}: E_pin {state['E_pin_fj']:.3f} fJ against {hand:.3f} fJ in closed form")
        assert state["E_pin_fj"] == pytest.approx(hand, rel=0.05), tag
        assert abs(state["E_vdd_fj"]) < 0.05 * hand, tag
        assert state["E_vclk_fj"] is None, tag
        assert state["E_driver_fj"] > state["E_pin_fj"], tag  # the driver supplies the pin's charge
    assert found["held"]["C_pin_ff"] == pytest.approx(10.0, rel=0.05)
    assert found["toggle"]["E_vclk_fj"] is None and found["toggle"]["note"]


def test_clock_inverter_energy_of_a_known_load(tmp_path):
    """inv_cap: 10 fF on CLK, a minimum inverter, 20 fF on its output ckb. In closed form, per cycle at 1.8 V:
    E_vclk = 20 fF vdd^2 = 64.8 fJ plus the inverter's own output; E_pin = (10 fF + 2 W L Cox = 1.05 fF)
    vdd^2 = 35.8 fJ. Both within 5 %."""
    need("ngspice")
    pdk_root()
    corner = corners.corner("tt_025C_1v80")
    found = fl.run_flop(INV_CAP, ROOT / "tests/cases/clocknet/inv_cap.spice", BUFFER, corner, edge_points(), tmp_path)
    vdd2 = corner.vdd ** 2
    gates = 2 * 0.42 * 0.15 * COX_FF_PER_UM2
    assert [(i["input"], i["output"]) for i in found["clock_inverters"]] == [("CLK", "ckb")]
    assert found["extracted_ff"] == {"CLK": pytest.approx(10.0), "ckb": pytest.approx(20.0)}
    for tag, state in found["states"].items():
        print(f"inv_cap {tag}: E_vclk {state['E_vclk_fj']:.3f} fJ, E_pin {state['E_pin_fj']:.3f} fJ")
        assert state["E_vclk_fj"] == pytest.approx(20 * vdd2, rel=0.05), tag
        assert state["E_pin_fj"] == pytest.approx((10 + gates) * vdd2, rel=0.05), tag
    split = found["toggle"]
    assert split["E_clock_fj"] + split["E_data_fj"] == pytest.approx(split["E_flop_fj"])


# ---------------------------------------------------------------- against the kit

def flop_figures(held, held_de0=None, toggle=40.0):
    found = {"held": {"E_flop_fj": held}, "toggle": {"E_flop_fj": toggle}}
    if held_de0 is not None:
        found["held_de0"] = {"E_flop_fj": held_de0}
    return found


@pytest.mark.parametrize("ours, theirs, ratio", [((20.0, 25.0), (50.0, 40.0), 0.5), ((25.0, 20.0), (40.0, 50.0), 0.5)])
def test_an_enable_flop_is_held_at_the_worse_enable_level(ours, theirs, ratio):
    found = {"sedff": flop_figures(*ours), "sedfxtp": flop_figures(*theirs)}
    fl.versus_kit(found)
    versus = found["sedff"]["versus"]
    assert (versus["kit"], versus["held_fj"], versus["kit_held_fj"]) == ("sedfxtp", 25.0, 50.0)
    assert versus["held"] == pytest.approx(ratio) and versus["toggle"] == pytest.approx(1.0)


def test_each_flop_meets_its_own_counterpart():
    found = {"sdff": flop_figures(10.0), "sdfxtp": flop_figures(40.0), "sedff": flop_figures(30.0, 20.0),
             "sedfxtp": flop_figures(60.0, 50.0)}
    fl.versus_kit(found)
    assert found["sdff"]["versus"]["held"] == pytest.approx(0.25)
    assert found["sedff"]["versus"]["held"] == pytest.approx(0.5)
    assert "versus" not in found["sdfxtp"] and "versus" not in found["sedfxtp"]


def test_a_lost_state_leaves_no_kit_ratio():
    found = {"sedff": flop_figures(20.0, None), "sedfxtp": flop_figures(40.0, 50.0)}
    found["sedff"]["held_de0"] = {"flop_failure": "Q lost", "E_flop_fj": None}
    fl.versus_kit(found)
    assert found["sedff"]["versus"]["held"] is None


def test_a_flop_that_failed_to_run_gets_no_comparison():
    found = {"sedff": {"error": "ngspice stopped"}, "sedfxtp": flop_figures(40.0, 50.0)}
    fl.versus_kit(found)
    assert "versus" not in found["sedff"]
