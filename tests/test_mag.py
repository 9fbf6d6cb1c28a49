"""Committed layouts against their scripts."""

import pytest

from grims import magfile
from conftest import CELLS, ROOT, magic


@pytest.fixture(scope="module")
def rebuilt(tmp_path_factory, progress):
    folder = tmp_path_factory.mktemp("mag")
    with progress(f"magic: rebuilding {len(CELLS)} cell layouts"):
        for cell in CELLS:
            magic(ROOT / f"cells/{cell}/{cell}.tcl", {"GRIMS_MAG_DIR": str(folder)})
    return folder


@pytest.mark.parametrize("cell", CELLS)
def test_committed_mag_equals_rebuilt(rebuilt, cell):
    assert magfile.differences(ROOT / f"cells/{cell}/{cell}.mag", rebuilt / f"{cell}.mag") == []


def test_changed_line_fails(rebuilt, tmp_path):
    cell = CELLS[0]
    lines = (ROOT / f"cells/{cell}/{cell}.mag").read_text().splitlines()
    index = next(n for n, line in enumerate(lines) if line.startswith("rect "))
    lines[index] = "rect 0 0 1 1"
    changed = tmp_path / f"{cell}.mag"
    changed.write_text("\n".join(lines) + "\n")
    assert magfile.differences(changed, rebuilt / f"{cell}.mag")


def test_timestamp_alone_is_no_difference(rebuilt, tmp_path):
    cell = CELLS[0]
    text = (ROOT / f"cells/{cell}/{cell}.mag").read_text()
    changed = tmp_path / f"{cell}.mag"
    changed.write_text("\n".join("timestamp 1" if line.startswith("timestamp ") else line for line in text.splitlines()) + "\n")
    assert magfile.differences(changed, rebuilt / f"{cell}.mag") == []


def test_garbled_file_fails(rebuilt, tmp_path):
    bad = tmp_path / "bad.mag"
    bad.write_text("not a layout\n")
    with pytest.raises(ValueError):
        magfile.differences(bad, rebuilt / f"{CELLS[0]}.mag")
