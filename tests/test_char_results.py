"""Results file schema."""

import copy
import json
from pathlib import Path

import pytest

from grims import celldef
from grims.char import results
from grims.char.corners import Corner
from grims.char.results import ResultsError

WAVEFORM = [[0, 0], [0.3, 0.2], [0.8, 0.5], [1.3, 0.8], [2.5, 1]]
INV_1 = celldef.load("grims12t_inv_1")


def grid(base):
    return [[base * (1 + i + j / 10) for j in range(7)] for i in range(7)]


def good():
    arc = {"related_pin": "A", "pin": "Y", "timing_sense": "negative_unate", "timing_type": "combinational",
           "index_slew_ns": list(INV_1["index_slew_ns"]), "index_load_pf": list(INV_1["index_load_pf"]),
           **{name: grid(0.01) for name in results.TABLES}}
    cells = {"grims12t_inv_1": {"netlist": "build/extracted/grims12t_inv_1.spice",
                                "pins": {"A": {"direction": "input", "rise_capacitance_pf": 0.0024, "fall_capacitance_pf": 0.0024, "capacitance_pf": 0.0026},
                                         "Y": {"direction": "output", "function": "!A"}},
                                "leakage": [{"when": "!A", "power_nw": 0.0002}, {"when": "A", "power_nw": 0.0027}],
                                "arcs": [arc]},
             "grims12t_tap_1": {"netlist": "build/extracted/grims12t_tap_1.spice", "pins": {},
                                "leakage": [{"when": "", "power_nw": 0.0}], "arcs": []}}
    return results.build(Corner("tt_025C_1v80", "tt", 1.8, 25.0), WAVEFORM, cells)


def save(tmp_path, content):
    path = tmp_path / "results.json"
    path.write_text(json.dumps(content))
    return path


def arc_of(content):
    return content["cells"]["grims12t_inv_1"]["arcs"][0]


def test_good_round_trip(tmp_path):
    results.write(tmp_path / "results.json", good())
    assert results.load(tmp_path / "results.json") == good()


def test_missing_point_is_refused(tmp_path):
    content = good()
    arc_of(content)["cell_rise"][3].pop()
    with pytest.raises(ResultsError, match=r"cell_rise\[3\] has not 7"):
        results.load(save(tmp_path, content))


def test_missing_row_is_refused(tmp_path):
    content = good()
    arc_of(content)["fall_energy_pj"].pop()
    with pytest.raises(ResultsError, match="fall_energy_pj has not 7 rows"):
        results.load(save(tmp_path, content))


@pytest.mark.parametrize("key", ["index_slew_ns", "index_load_pf"])
def test_non_increasing_index_is_refused(tmp_path, key):
    content = good()
    arc_of(content)[key][4] = arc_of(content)[key][3]
    with pytest.raises(ResultsError, match=f"{key} is not positive and strictly increasing at 4"):
        results.load(save(tmp_path, content))


def test_nan_is_refused(tmp_path):
    content = good()
    arc_of(content)["cell_fall"][2][5] = float("nan")
    path = tmp_path / "results.json"
    path.write_text(json.dumps(content))  # Python writes NaN, which is no JSON number
    with pytest.raises(ResultsError, match="NaN"):
        results.load(path)
    with pytest.raises(ResultsError, match=r"cell_fall\[2\]\[5\]"):
        results.validate(content)
    with pytest.raises(ResultsError):
        results.write(tmp_path / "again.json", content)
    assert not (tmp_path / "again.json").exists()


@pytest.mark.parametrize("change, words", [
    (lambda c: c["cells"]["grims12t_inv_1"]["leakage"][0].__setitem__("power_nw", float("inf")), "Infinity is no number"),
    (lambda c: c["cells"]["grims12t_inv_1"]["leakage"][0].__setitem__("power_nw", -1e-3), "below zero"),
    (lambda c: c["cells"]["grims12t_inv_1"].__setitem__("netlist", "/build/extracted/grims12t_inv_1.spice"), "relative"),
    (lambda c: c["cells"]["grims12t_inv_1"]["pins"]["A"].pop("fall_capacitance_pf"), "fall_capacitance_pf"),
    (lambda c: c["thresholds"].__setitem__("slew_upper_pct", 70), "thresholds"),
    (lambda c: c.__setitem__("waveform", [[0, 0], [1, 0.5]]), "waveform"),
    (lambda c: arc_of(c).pop("rise_energy_pj"), "rise_energy_pj"),
    (lambda c: arc_of(c)["rise_transition"][0].__setitem__(0, 0.0), "rise_transition"),
    (lambda c: arc_of(c)["cell_rise"][0].__setitem__(0, "0.1"), r"cell_rise\[0\]\[0\]"),
])
def test_other_breaks_are_refused(tmp_path, change, words):
    content = copy.deepcopy(good())
    change(content)
    with pytest.raises(ResultsError, match=words):
        results.load(save(tmp_path, content))


# An enable flop (tests/cases/liberty/results_sedff_tt.json)

SEDFF = Path(__file__).parent / "cases/liberty/results_sedff_tt.json"


def enable_flop(content):
    return content["cells"]["grims12t_sedff_1"]


def without(content, pin, kind):
    cell = enable_flop(content)
    cell["constraints"] = [c for c in cell["constraints"] if (c["pin"], c["timing_type"]) != (pin, kind)]


def test_enable_flop_is_taken():
    content = results.load(SEDFF)
    assert enable_flop(content)["ff"]["enable"] == "DE"


@pytest.mark.parametrize("change, words", [
    (lambda c: without(c, "DE", "setup_rising"), r"constraints lack \[\('DE', 'setup_rising'\)\]"),
    (lambda c: without(c, "DE", "hold_rising"), r"constraints lack \[\('DE', 'hold_rising'\)\]"),
    (lambda c: enable_flop(c)["ff"].__setitem__("enable", "SE"), "names a pin twice"),
    (lambda c: enable_flop(c)["ff"].__setitem__("enable", "Q"), "no input pin"),
    (lambda c: enable_flop(c)["ff"].__setitem__("enable", None), "no input pin"),
    (lambda c: enable_flop(c)["pins"]["DE"].pop("capacitance_pf"), "pin DE: missing"),
])
def test_enable_flop_breaks_are_refused(tmp_path, change, words):
    content = json.loads(SEDFF.read_text())
    change(content)
    with pytest.raises(ResultsError, match=words):
        results.load(save(tmp_path, content))
