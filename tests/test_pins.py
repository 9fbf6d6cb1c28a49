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
    text = (ROOT / "views/lef/grims12t_inv_1.lef").read_text()
    for old, new in (("RECT 0.605 1.615 0.775 1.960 ;", "RECT 0.605 1.615 0.775 1.950 ;"),
                     ("RECT 0.145 1.445 0.775 1.615 ;", "RECT 0.145 1.455 0.775 1.615 ;")):
        assert old in text
        text = text.replace(old, new)
    lef = tmp_path / "cell.lef"
    lef.write_text(text)
    assert pins.unreachable_pins(lef, VALUES) == ["grims12t_inv_1/A"]


def test_garbled_lef_fails(tmp_path):
    lef = tmp_path / "cell.lef"
    lef.write_text("MACRO x\n  SIZE 1 BY 4.08 ;\n  PIN A\n    USE SIGNAL ;\n    PORT\n      RECT 0 0 1 ;\n    END\n  END A\nEND x\n")
    with pytest.raises(ValueError):
        pins.unreachable_pins(lef, VALUES)


CASES = ROOT / "tests/cases/pins"
COMMITTED = [ROOT / "views/lef/grims12t_inv_1.lef", ROOT / "views/lef/grims12t_sdff_1.lef",
             ROOT / "views/lef/grims12t_sedff_1.lef"]


def only_pin(lef):
    """The signal pin's result of a case LEF with one macro and one signal pin."""
    (found,) = pins.pin_access(lef, VALUES).values()
    (result,) = found.values()
    return result


def obs_reversed(lef, folder):
    """A copy of LEF with its OBS RECT lines in reverse order."""
    lines = lef.read_text().splitlines()
    rows = [n for n in range(lines.index("  OBS"), len(lines)) if lines[n].split()[:1] == ["RECT"]]
    for n, line in zip(rows, [lines[n] for n in reversed(rows)]):
        lines[n] = line
    folder.mkdir()
    copy = folder / lef.name
    copy.write_text("\n".join(lines) + "\n")
    assert copy.read_text() != lef.read_text()
    return copy


@pytest.mark.parametrize("case, points, meets", [
    ("two_spaced", [(0.69, 0.85), (0.69, 1.53)], True),
    ("two_adjacent", [(0.69, 0.85), (0.69, 1.19)], False),
    ("two_columns", [(0.69, 1.87), (1.15, 1.87)], True),
])
def test_two_points_rule(case, points, meets):
    result = only_pin(CASES / f"{case}.lef")
    assert result["points"] == points
    assert result["meets"] is meets
    assert not result["clock"]


@pytest.mark.parametrize("reverse", [False, True], ids=["near_shape_first", "near_shape_last"])
def test_obs_met1_spacing_limit(reverse, tmp_path):
    blocked, clear = CASES / "obs_013.lef", CASES / "obs_014.lef"
    if reverse:
        blocked, clear = obs_reversed(blocked, tmp_path / "blocked"), obs_reversed(clear, tmp_path / "clear")

    # Check 0.13 from the pad blocks track 4
    result = only_pin(blocked)
    assert result["points"] == [(0.69, 0.85), (0.69, 1.19)]
    assert not result["meets"]

    # Check 0.14 leaves it legal
    result = only_pin(clear)
    assert result["points"] == [(0.69, 0.85), (0.69, 1.19), (0.69, 1.53)]
    assert result["meets"]


def test_clock_three_spaced_points_pass():
    result = only_pin(CASES / "clk_spaced.lef")
    assert result["clock"]
    assert result["points"] == [(0.69, 0.85), (0.69, 1.53), (0.69, 2.21)]
    assert result["meets"]


def test_via1_pad_applies_to_clocks_only(tmp_path):
    lef = tmp_path / "clk_spaced.lef"
    lef.write_text((CASES / "clk_spaced.lef").read_text().replace("PIN CLK", "PIN A").replace("END CLK", "END A")
                   .replace("USE CLOCK", "USE SIGNAL"))
    result = only_pin(lef)
    assert not result["clock"]
    assert result["points"] == [(0.69, y) for y in (0.85, 1.19, 1.53, 1.87, 2.21)]


def test_clock_with_adjacent_points_fails():
    # Only the name makes this pin a clock, and as a signal pin it would pass.
    result = only_pin(CASES / "clk_adjacent.lef")
    assert result["clock"]
    assert result["points"] == [(0.69, 0.85), (0.69, 1.19), (0.69, 1.53)]
    assert not result["meets"]


def test_meets_rule_on_track_indices():
    assert pins.meets_rule([(1, 2), (1, 4)], False)
    assert not pins.meets_rule([(1, 2), (1, 3)], False)
    assert pins.meets_rule([(1, 2), (2, 3)], False)
    assert not pins.meets_rule([(1, 2)], False)
    assert pins.meets_rule([(3, 2), (3, 3), (3, 4), (3, 6)], True)
    assert not pins.meets_rule([(3, 2), (3, 3), (3, 4), (3, 5)], True)
    assert not pins.meets_rule([(3, 2), (3, 4), (4, 6)], True)


def test_full_height_met1():
    assert pins.full_height_met1(CASES / "met1_full.lef", VALUES) == [("met1_full", (0.16, 0.44, 0.3, 3.64))]
    assert pins.full_height_met1(CASES / "met1_track9.lef", VALUES) == []


@pytest.mark.parametrize("check", [pins.pin_access, pins.full_height_met1], ids=["pin_access", "full_height_met1"])
def test_unreadable_lef_raises(check, tmp_path):
    with pytest.raises(FileNotFoundError):
        check(tmp_path / "missing.lef", VALUES)
    with pytest.raises(ValueError, match="cannot read 'RECT 0.160 0.440 0.300 ;'"):
        check(CASES / "garbled_rect.lef", VALUES)
    with pytest.raises(ValueError, match="cannot read 'LAYER metal1 ;'"):
        check(CASES / "unknown_layer.lef", VALUES)


def test_command_exit_status(tmp_path, capsys):
    assert pins.main([str(CASES / "two_spaced.lef"), str(CASES / "met1_track9.lef")]) == 0
    assert "PASS two_spaced/A signal: (0.69, 0.85) (0.69, 1.53)" in capsys.readouterr().out
    assert pins.main([str(CASES / "two_spaced.lef"), str(CASES / "two_adjacent.lef")]) == 1
    assert "FAIL two_adjacent/A" in capsys.readouterr().out
    assert pins.main([str(CASES / "met1_full.lef")]) == 1
    assert pins.main([str(CASES / "two_adjacent.lef"), str(CASES / "garbled_rect.lef")]) == 2
    assert pins.main([str(tmp_path / "missing.lef")]) == 2


@pytest.mark.parametrize("lef", COMMITTED, ids=lambda p: p.stem)
def test_committed_pins_meet_the_rule(lef):
    failing = {f"{macro}/{pin}": result["points"] for macro, found in pins.pin_access(lef, VALUES).items()
               for pin, result in found.items() if not result["meets"]}
    assert failing == {}


@pytest.mark.parametrize("lef", COMMITTED, ids=lambda p: p.stem)
def test_committed_no_full_height_met1(lef):
    assert pins.full_height_met1(lef, VALUES) == []
