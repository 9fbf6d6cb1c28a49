"""Committed cell views."""

import pytest

from conftest import CELLS, ROOT


@pytest.mark.parametrize("cell", CELLS)
def test_lef_first_line_names_its_generator(cell):
    first = (ROOT / f"views/lef/{cell}.lef").read_text().splitlines()[0]
    assert first.startswith(f"# {cell}: written by Magic lef write from cells/{cell}/{cell}.mag"), first
