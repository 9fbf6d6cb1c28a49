"""Tap bench."""

import os

import pytest

from grims.study import tap
from conftest import ROOT, pdk_root

CASES = ROOT / "tests/cases/tap"


def test_tied_row_counts_zero():
    assert tap.untied_bodies((CASES / "tied.spice").read_text()) == 0


def test_untied_body_counted():
    assert tap.untied_bodies((CASES / "untied.spice").read_text()) == 1


def test_netlist_without_transistor_fails():
    with pytest.raises(ValueError):
        tap.untied_bodies("* nothing\n.subckt x a b\nC0 a b 1f\n.ends\n")


def test_row_extraction_sees_the_tap(tmp_path):
    pdk_root()
    assert tap.untied_bodies(tap.extract_row(tap.ROW, tmp_path / "with")) == 0
    assert tap.untied_bodies(tap.extract_row(["grims12t_inv_1", "grims12t_inv_1"], tmp_path / "without")) == 4


def test_missing_cell_fails(tmp_path):
    with pytest.raises(RuntimeError):
        tap.extract_row(["grims12t_nokit_1"], tmp_path / "missing")


def test_fill_carries_the_tap_to_the_far_inverter(tmp_path):
    pdk_root()
    fill = tap.ROWS["grims12t_fill_1"]
    assert fill.index("grims12t_fill_1") == fill.index(tap.TAP) - 1 == 1
    assert tap.untied_bodies(tap.extract_row(fill, tmp_path / "with")) == 0
    assert tap.untied_bodies(tap.extract_row(["grims12t_inv_1", "grims12t_fill_1", "grims12t_inv_1"],
                                             tmp_path / "without")) == 4


def test_unknown_cell_is_refused(capsys):
    assert tap.main(["grims12t_inv_1"]) == 1
    assert "none of" in capsys.readouterr().err
