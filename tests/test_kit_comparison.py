"""Kit comparison lookups."""

import pytest

from grims.study import kit_comparison as kc
from conftest import ROOT

SMALL = ROOT / "tests/cases/kit/small.lib"


@pytest.fixture(scope="module")
def small():
    return kc.Library(SMALL)


def test_rows_of_an_inverter(small):
    rows = kc.rows_of(small, "small_inv", "A", "Y")
    assert rows["area (um2)"] == 2.5
    assert rows["A capacitance (fF)"] == pytest.approx(2.0)
    assert rows["leakage, mean of states (nW)"] == 0.25


def test_lookup_with_template_index_and_own_index(small):
    cell = small.cell("small_inv")
    timing = kc.pin(cell, "Y").get_groups("timing")[0]
    # Midway in both axes: the mean of the four corners.
    point = {"input_net_transition": 0.055, "total_output_net_capacitance": 0.006}
    assert small.lookup(timing.get_groups("cell_rise")[0], point) == pytest.approx(0.025)
    assert small.lookup(timing.get_groups("cell_fall")[0], point) == pytest.approx(0.020)
    # At a grid point: the value itself.
    point = {"input_net_transition": 0.1, "total_output_net_capacitance": 0.001}
    assert small.lookup(timing.get_groups("cell_rise")[0], point) == pytest.approx(0.030)


def test_lookup_outside_the_table_fails(small):
    timing = kc.pin(small.cell("small_inv"), "Y").get_groups("timing")[0]
    with pytest.raises(Exception):
        small.lookup(timing.get_groups("cell_rise")[0], {"input_net_transition": 0.2, "total_output_net_capacitance": 0.006})


def test_missing_cell_and_file_fail(small, tmp_path):
    with pytest.raises(kc.ComparisonError):
        small.cell("small_nand")
    with pytest.raises(kc.ComparisonError):
        kc.Library(tmp_path / "none.lib")
