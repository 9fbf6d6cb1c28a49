"""Template numbers from one source."""

import re
import shutil

import pytest

from grims import template
from conftest import CELLS, ROOT, magic

VALUES = template.read()


def test_tcl_mirror_is_generated_from_source():
    assert (ROOT / "tech/grims12t.tcl").read_text() == template.tcl_mirror()


def test_tcl_mirror_with_changed_value_fails(tmp_path):
    changed = tmp_path / "grims12t.mk"
    changed.write_text(template.SOURCE.read_text().replace("GRIMS_SITE_W := 0.46", "GRIMS_SITE_W := 0.47"))
    assert template.tcl_mirror(changed) != (ROOT / "tech/grims12t.tcl").read_text()


def test_source_garbled_line_fails(tmp_path):
    bad = tmp_path / "bad.mk"
    bad.write_text("GRIMS_SITE_W := 0.46\nGRIMS_CELL_H = 4.08\n")
    with pytest.raises(ValueError):
        template.read(bad)


def test_source_name_set_twice_fails(tmp_path):
    bad = tmp_path / "bad.mk"
    bad.write_text("GRIMS_SITE_W := 0.46\nGRIMS_SITE_W := 0.47\n")
    with pytest.raises(ValueError):
        template.read(bad)


def test_height_is_tracks_times_pitch():
    assert VALUES["GRIMS_CELL_H"] == pytest.approx(VALUES["GRIMS_TRACKS"] * VALUES["GRIMS_TRACK_YPITCH"])


def test_site_lef_agrees():
    assert template.site_lef_mismatches(ROOT / "views/lef/grims12t_site.lef", VALUES) == []


@pytest.mark.parametrize("old,new", [("SIZE 0.46 BY", "SIZE 0.47 BY"), ("BY 4.08", "BY 4.42"), ("SYMMETRY Y", "SYMMETRY X Y")])
def test_site_lef_changed_value_fails(tmp_path, old, new):
    changed = tmp_path / "site.lef"
    changed.write_text((ROOT / "views/lef/grims12t_site.lef").read_text().replace(old, new))
    assert template.site_lef_mismatches(changed, VALUES)


def test_site_lef_garbled_fails(tmp_path):
    bad = tmp_path / "site.lef"
    bad.write_text("SITE grims12t_site\n  CLASS CORE ;\nEND grims12t_site\n")
    with pytest.raises(ValueError):
        template.site_lef_mismatches(bad, VALUES)


@pytest.mark.parametrize("cell", CELLS)
def test_mag_box_agrees(cell):
    assert template.mag_geometry_mismatches(ROOT / f"cells/{cell}/{cell}.mag", VALUES) == []


def test_mag_box_changed_fails(tmp_path):
    cell = CELLS[0]
    text = (ROOT / f"cells/{cell}/{cell}.mag").read_text()
    x1, y1, x2, y2 = re.search(r"FIXED_BBOX (\d+) (\d+) (\d+) (\d+)", text).groups()
    changed = tmp_path / "cell.mag"
    changed.write_text(text.replace(f"FIXED_BBOX {x1} {y1} {x2} {y2}", f"FIXED_BBOX {x1} {y1} {x2} {int(y2) + 2}"))
    assert template.mag_geometry_mismatches(changed, VALUES)


def test_tap_pitch_follows_from_rule():
    assert template.tap_pitch_sites(VALUES["GRIMS_LU_REACH"], VALUES["GRIMS_SITE_W"]) == VALUES["GRIMS_TAP_PITCH_SITES"]
    assert template.tap_pitch_sites(15.0, 0.46) == 65
    # Just past the limit: 66 sites is 30.36 um, more than 2 x 15.0 um.
    assert 66 * 0.46 > 2 * 15.0 >= 65 * 0.46


def test_tap_pitch_text_states_the_figure():
    text = (ROOT / "tech/template.md").read_text()
    sites = int(VALUES["GRIMS_TAP_PITCH_SITES"])
    assert f"P = {sites} x 0.46 = {sites * 0.46:.2f} um" in text


def lu_errors(sites):
    out = magic(ROOT / "tests/cases/tap_row/tap_row.tcl", {"GRIMS_TAP_SITES": str(sites)})
    assert "DRC done" in out, "the tap-row DRC did not finish"
    return [line for line in out.splitlines() if line.startswith("DRC ") and re.search(r"\(LU\.[23]\)", line)]


def test_tap_row_at_pitch_passes_latch_up():
    assert lu_errors(int(VALUES["GRIMS_TAP_PITCH_SITES"])) == []


def test_tap_row_one_site_past_pitch_fails_latch_up():
    found = lu_errors(int(VALUES["GRIMS_TAP_PITCH_SITES"]) + 1)
    assert any("LU.2" in line for line in found) and any("LU.3" in line for line in found)


BLOCK_DEF = ROOT / "build/ctrl/grims12t_ctrl.def"


def test_openroad_tracks_agree():
    assert BLOCK_DEF.exists(), "build the control block first (make ctrl)"
    assert template.def_track_mismatches(BLOCK_DEF, VALUES) == []


@pytest.mark.parametrize("axis,layer", [("Y", "met1"), ("X", "li1"), ("X", "met2")])
def test_openroad_tracks_changed_offset_fails(tmp_path, axis, layer):
    text = BLOCK_DEF.read_text()
    line = next(line for line in text.splitlines(True) if line.startswith(f"TRACKS {axis} ") and line.endswith(f"LAYER {layer} ;\n"))
    start = int(line.split()[2])
    changed = tmp_path / "block.def"
    changed.write_text(text.replace(line, line.replace(f"TRACKS {axis} {start} ", f"TRACKS {axis} {start + 10} ", 1)))
    assert template.def_track_mismatches(changed, VALUES)


def test_openroad_tracks_garbled_fails(tmp_path):
    bad = tmp_path / "block.def"
    bad.write_text("VERSION 5.8 ;\nDESIGN x ;\nEND DESIGN\n")
    with pytest.raises(ValueError):
        template.def_track_mismatches(bad, VALUES)
