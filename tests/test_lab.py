"""Lab bench parts."""

import shutil
from pathlib import Path

import pytest

from conftest import need
from grims.study import lab
from grims.study.lab import BenchError

CASES = Path(__file__).resolve().parent / "cases" / "lab"
LIB = CASES / "two_by_two.lib"
NS, PF, FF = 1e-9, 1e-12, 1e-15


# ---------------------------------------------------------------- bilinear lookup

def test_bilinear_hand_case():
    slews, loads, values = [1.0, 2.0], [10.0, 20.0], [[1.0, 2.0], [3.0, 5.0]]
    assert lab.bilinear(slews, loads, values, 1.5, 15.0) == pytest.approx((1 + 2 + 3 + 5) / 4)
    assert lab.bilinear(slews, loads, values, 1.25, 10.0) == pytest.approx(1 + 0.25 * (3 - 1))
    assert lab.bilinear(slews, loads, values, 2.0, 17.5) == pytest.approx(3 + 0.75 * (5 - 3))


def test_bilinear_grid_points():
    slews, loads = [0.1, 0.2, 0.4], [1.0, 3.0, 9.0]
    values = [[1.0, 2.0, 4.0], [5.0, 7.0, 11.0], [13.0, 17.0, 19.0]]
    for i, s in enumerate(slews):
        for j, c in enumerate(loads):
            assert lab.bilinear(slews, loads, values, s, c) == values[i][j]


@pytest.mark.parametrize("slew, load", [(0.5, 15.0), (2.5, 15.0), (1.5, 5.0), (1.5, 25.0)])
def test_bilinear_outside_table_fails(slew, load):
    with pytest.raises(BenchError, match="outside"):
        lab.bilinear([1.0, 2.0], [10.0, 20.0], [[1.0, 2.0], [3.0, 5.0]], slew, load)


# ---------------------------------------------------------------- Liberty

def test_liberty_lookup_in_si_units():
    cell = lab.LibertyCell(LIB, "lab_inv")
    assert cell.pin_cap_f == pytest.approx(0.002 * PF)
    assert cell.leakage_w == pytest.approx(2.0e-9)            # mean of 1 nW and 3 nW
    assert cell.energy_j == pytest.approx(PF)                  # pF x V^2 = pJ
    # Grid point and mid-cell, cell_rise indexed slew first.
    assert cell.lookup(cell.cell_rise, 0.11 * NS, 0.011 * PF) == pytest.approx(0.06)
    assert cell.lookup(cell.cell_rise, 0.06 * NS, 0.006 * PF) == pytest.approx((0.02 + 0.04 + 0.03 + 0.06) / 4)
    # cell_fall's template is load first: the lookup transposes it.
    assert cell.lookup(cell.cell_fall, 0.11 * NS, 0.001 * PF) == pytest.approx(0.03)
    assert cell.lookup(cell.cell_fall, 0.01 * NS, 0.011 * PF) == pytest.approx(0.02)
    assert cell.lookup(cell.fall_power, 0.01 * NS, 0.011 * PF) == pytest.approx(-0.004)


def test_liberty_lookup_outside_range_fails():
    cell = lab.LibertyCell(LIB, "lab_inv")
    with pytest.raises(BenchError, match="outside"):
        cell.lookup(cell.cell_rise, 0.2 * NS, 0.005 * PF)      # slew above 0.11 ns
    with pytest.raises(BenchError, match="outside"):
        cell.lookup(cell.cell_fall, 0.05 * NS, 0.5 * FF)       # load below 1 fF


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(BenchError, match="no Liberty"):
        lab.LibertyCell(tmp_path / "grims12t__tt_025C_1v80.lib", "lab_inv")


def test_missing_cell_fails():
    with pytest.raises(BenchError, match="no cell grims12t_inv_1"):
        lab.LibertyCell(LIB, "grims12t_inv_1")


def test_liberty_other_thresholds_fail(tmp_path):
    text = LIB.read_text().replace("slew_lower_threshold_pct_rise : 20", "slew_lower_threshold_pct_rise : 10")
    (tmp_path / "ten.lib").write_text(text)
    with pytest.raises(BenchError, match="slew_lower_threshold_pct_rise"):
        lab.LibertyCell(tmp_path / "ten.lib", "lab_inv")


# ---------------------------------------------------------------- .measure parser

def test_measure_parser_rejects_failed_measure(tmp_path):
    need("ngspice")
    shutil.copy(CASES / "rc_measure.sp", tmp_path)
    output = lab.run_ngspice(tmp_path / "rc_measure.sp")
    assert (tmp_path / ".spiceinit").read_text() == lab.SPICEINIT
    assert lab.parse_measures(output, ["t_ok"])["t_ok"] == pytest.approx(0.6931e-9, rel=0.02)  # RC ln 2
    with pytest.raises(BenchError, match="failed .measure: t_bad"):
        lab.parse_measures(output, ["t_ok", "t_bad"])


@pytest.mark.parametrize("output, message", [
    ("  Measurements for Transient Analysis\n\nt_hl = 1.0e-11 targ= 2e-9 trig= 1e-9\n", "no result"),
    ("  Measurements for Transient Analysis\n\nt_hl = 1.0e-11\nt_lh = 1.2.3e-11\n", "not a number"),
    ("  Measurements for Transient Analysis\n\nt_hl = 1.0e-11\nt_lh = nan\n", "not finite"),
    ("  Measurements for Transient Analysis\n\nt_hl = 1.0e-11\nt_lh = failed\n", "failed .measure"),
    ("t_hl = 1.0e-11\nt_lh = 2.0e-11\n", "no measurements"),
])
def test_measure_parser_rejects_garbled(output, message):
    with pytest.raises(BenchError, match=message):
        lab.parse_measures(output, ["t_hl", "t_lh"])


# ---------------------------------------------------------------- capacitance

def test_capacitance_sum_by_hand():
    path = CASES / "caps.spice"
    # 0.5f + 1.5fF + 2e-15 + 0.001p + 3.0e-15 = 8 fF; other_cell adds 1p.
    assert lab.capacitance_sum(path, "lab_cell") == pytest.approx(8.0 * FF)
    assert lab.capacitance_sum(path) == pytest.approx(1008.0 * FF)
    # On Y: C0 + C1 + C2 = 4 fF.
    assert lab.net_capacitance(path, "lab_cell", "Y") == pytest.approx(4.0 * FF)


def test_capacitance_of_missing_netlist_or_subckt_fails(tmp_path):
    with pytest.raises(BenchError, match="no netlist"):
        lab.capacitance_sum(tmp_path / "absent.spice")
    with pytest.raises(BenchError, match="no .subckt"):
        lab.capacitance_sum(CASES / "caps.spice", "grims12t_inv_1")


def test_garbled_capacitor_value_fails(tmp_path):
    (tmp_path / "bad.spice").write_text(".subckt c A B\nC0 A B 1.0x5f\n.ends\n")
    with pytest.raises(BenchError, match="not a number"):
        lab.capacitance_sum(tmp_path / "bad.spice", "c")


# ---------------------------------------------------------------- input edge and environment

def test_straight_ramp_edges_have_the_stated_slew():
    slew, vdd = 40e-12, 1.8
    points = lab.pwl_points(lab.STRAIGHT_RAMP, slew, vdd, [(1e-9, True), (3e-9, False)])
    rise = [(t, v / vdd) for t, v in points[1:3]]
    assert lab._time_at(rise, 0.8) - lab._time_at(rise, 0.2) == pytest.approx(slew)
    assert lab._time_at(rise, 0.5) == pytest.approx(1e-9)
    assert [v for _, v in points[3:5]] == [vdd, 0.0]


def test_waveform_not_normalised_fails():
    with pytest.raises(BenchError, match="not 1"):
        lab.read_waveform(CASES / "waveform_span_2.json")


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert lab.main([]) == 1
    out = capsys.readouterr()
    assert out.out == "" and "SIGNOFF_CORNER" in out.err
