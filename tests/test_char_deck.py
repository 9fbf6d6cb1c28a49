"""Decks of the real cells, written but not run."""

import re

import pytest

from grims import celldef
from grims.char import corners, deck, session
from grims.char.waveform import scaled_edge

WAVEFORM = [[0, 0], [0.03, 0.02], [0.3, 0.2], [0.71, 0.5], [1.3, 0.8], [2.9, 1]]


def test_corners_from_the_limits():
    every = corners.corners()
    assert every["tt_025C_1v80"] == corners.Corner("tt_025C_1v80", "tt", 1.8, 25.0)
    assert every["ss_100C_1v60"] == corners.Corner("ss_100C_1v60", "ss", 1.6, 100.0)
    with pytest.raises(ValueError, match="no corner"):
        corners.corner("ff_n40C_1v95")


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("deck")
    one = session.prepare(corners.corner("ss_100C_1v60"), [celldef.load("grims12t_inv_1"), celldef.load("grims12t_tap_1")],
                          WAVEFORM, folder)
    return one, (folder / "grims12t_inv_1.cir").read_text(), (folder / "grims12t_tap_1.cir").read_text(), one.script.read_text()


def test_inv_1_deck(written):
    _, inv, tap, _ = written
    lines = inv.splitlines()
    assert lines[1] == '.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ss'
    include = lines[2].split('"')[1]
    assert include.endswith("build/extracted/grims12t_inv_1.spice") and not include.startswith("/")
    assert ".temp 100" in lines
    assert sum(line.startswith("vdd_") for line in lines) == 49  # a supply per copy
    assert sum(line.startswith("vin_") for line in lines) == 49
    assert sum(line.startswith("cload_") for line in lines) == 49
    assert sum(line.startswith("vlk") for line in lines) == 2  # leakage: A=0, A=1
    # x copy: A VGND VNB VPB VPWR Y -> input, ground, ground, own supply, own supply, own load
    assert "xa0_3_4 in_a0_3_4 0 0 p_a0_3_4 p_a0_3_4 out_a0_3_4 grims12t_inv_1" in lines
    assert "cload_a0_6_6 out_a0_6_6 0 1.81284e-13" in lines
    assert ".lib" not in tap and "xlk0 0 lp0 grims12t_tap_1" in tap  # no device: no models


def test_measure_names_unique_in_the_session(written):
    one, inv, tap, script = written
    names = re.findall(r"(?im)^\.meas tran (\S+)", inv + tap) + re.findall(r"(?m)^let (\S+)", script)
    # 49 points x (delay, slew, supply) x 2 edges; input charge to 50 % and whole, 2 edges; 2 + 1 leakage.
    assert len(names) == len(set(names)) == 49 * 6 + 2 * 2 + 2 + 1


def test_control_script_runs_each_cell_in_turn(written):
    script = written[3].splitlines()
    assert script[1] == ".control" and script[-3:] == ["quit", ".endc", ".end"]
    steps = [line.split()[0] for line in script if line.startswith(("source", "remcirc", "tran", "op"))]
    assert steps == ["source", "op", "tran", "remcirc", "source", "op", "remcirc"]  # the tap has no transient
    assert [line for line in script if line.startswith("source")] == ["source grims12t_inv_1.cir", "source grims12t_tap_1.cir"]


def test_slowest_point_has_its_settling_time(written):
    plan = written[0].plans[0]
    slowest = max(plan.points, key=lambda point: (point.slew, point.load))
    assert (slowest.slew, slowest.load) == pytest.approx((1.5e-9, 0.181284e-12))
    tau = 20e3 * (0.181284e-12 + 0.005e-12)
    assert slowest.window == pytest.approx(deck.ramp(WAVEFORM, 1.5e-9) + 10 * tau)
    assert plan.middles[1] - plan.middles[0] == pytest.approx(slowest.window)


def test_pwl_is_the_scaled_waveform(written):
    one, inv, _, _ = written
    plan = one.plans[0]
    point = next(point for point in plan.points if (point.i, point.j) == (2, 0))
    line = next(line for line in inv.splitlines() if line.startswith(f"vin_{point.suffix} "))
    pairs = [float(word) for word in re.search(r"pwl\((.*)\)", line)[1].split()]
    times, volts = pairs[0::2], pairs[1::2]
    rise, shares = scaled_edge(WAVEFORM, point.slew, 1)
    assert times[1:1 + len(rise)] == pytest.approx(list(rise + plan.middles[0]), abs=1e-20)
    assert volts[1:1 + len(rise)] == pytest.approx(list(1.6 * shares))
    assert volts[-1] == 0 and volts[len(rise)] == pytest.approx(1.6)


def test_default_cells_are_the_librarys():
    """python3 -m grims.char.run characterises by default the cells that signoff/grims12t.toml lists,
    each of which has its definition."""
    listed = celldef.library_cells()
    assert {"grims12t_inv_1", "grims12t_tap_1"} <= set(listed)
    assert [cell["name"] for cell in celldef.library().values()] == listed
