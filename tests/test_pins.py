"""Signal pin access from met1."""

import pytest

from grims import pins, template
from conftest import ROOT

VALUES = template.read()
LEFS = sorted((ROOT / "views/lef").glob("grims12t_*_*.lef"))


def test_there_are_cell_lefs():
    assert LEFS


@pytest.mark.parametrize("lef", LEFS, ids=lambda p: p.stem)
def test_every_signal_pin_reachable(lef):
    assert pins.unreachable_pins(lef, VALUES) == []


def test_inverter_access_points():
    found = pins.lef_pins(ROOT / "views/lef/grims12t_inv_1.lef")["grims12t_inv_1"]
    assert (0.69, 1.87) in pins.access_points(found["A"]["rects"], VALUES, 1.38, 4.08)
    assert (1.15, 1.87) in pins.access_points(found["Y"]["rects"], VALUES, 1.38, 4.08)


def test_pin_just_short_of_a_via_fails():
    # li1 0.17 wide on x = 0.69 but ending 0.005 um below the top of an mcon centred on y = 1.87.
    rects = [("li1", 0.605, 1.54, 0.775, 1.95)]
    assert pins.access_points(rects, VALUES, 1.38, 4.08) == []
    rects = [("li1", 0.605, 1.54, 0.775, 1.955)]
    assert pins.access_points(rects, VALUES, 1.38, 4.08) == [(0.69, 1.87)]


def test_unreachable_pin_reported(tmp_path):
    text = (ROOT / "views/lef/grims12t_inv_1.lef").read_text().replace("RECT 0.605 1.540 0.775 1.960 ;", "RECT 0.605 1.540 0.775 1.950 ;")
    assert "RECT 0.605 1.540 0.775 1.950 ;" in text
    lef = tmp_path / "cell.lef"
    lef.write_text(text)
    assert pins.unreachable_pins(lef, VALUES) == ["grims12t_inv_1/A"]


def test_garbled_lef_fails(tmp_path):
    lef = tmp_path / "cell.lef"
    lef.write_text("MACRO x\n  SIZE 1 BY 4.08 ;\n  PIN A\n    USE SIGNAL ;\n    PORT\n      RECT 0 0 1 ;\n    END\n  END A\nEND x\n")
    with pytest.raises(ValueError):
        pins.unreachable_pins(lef, VALUES)
