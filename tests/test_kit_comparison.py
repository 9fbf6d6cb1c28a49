"""Kit comparison lookups."""

import pytest

from grims.study import kit_comparison as kc
from conftest import ROOT, pdk_root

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


# ---------------------------------------------------------------- bench and LEF rows

RESULTS = ROOT / "tests/cases/kit/flop_layout_results.json"
SMALL_LEF = ROOT / "tests/cases/kit/small.lef"


def test_lef_area():
    assert kc.lef_area(SMALL_LEF, "small_inv") == pytest.approx(1.38 * 4.08)


@pytest.mark.parametrize("macro, message", [("small_nand", "no MACRO"), ("small_nosize", "no readable SIZE")])
def test_lef_area_of_a_missing_macro_or_size_fails(macro, message):
    with pytest.raises(kc.ComparisonError, match=message):
        kc.lef_area(SMALL_LEF, macro)


def test_bench_rows_are_bench_on_both_sides():
    rows = kc.bench_rows(kc.bench_results(RESULTS), "tt_025C_1v80", "sdff", "sdfxtp")
    assert rows == {"CLK pin capacitance, E_pin / vdd^2 (fF)": ("flop layout bench", 4.0, 2.0),
                    "clock energy per cycle, D held, worse state (fJ)": ("flop layout bench", 30.0, 50.0)}
    assert kc.ratio_of(30.0, 50.0) == "0.60"


def test_a_bench_flop_with_no_figure_gives_no_ratio():
    rows = kc.bench_rows(kc.bench_results(RESULTS), "ss_100C_1v60", "sdff", "sdfxtp")
    for source, ours, kit in rows.values():
        assert ours.startswith("no figure (MeasureError") and kit.startswith("no figure (d1: Q")
        assert kc.ratio_of(ours, kit) == "-"


def test_missing_or_garbled_bench_results_fail(tmp_path):
    with pytest.raises(kc.ComparisonError, match="flop_layout"):
        kc.bench_results(tmp_path / "results.json")
    (tmp_path / "results.json").write_text('{"corners": {}}')
    with pytest.raises(kc.ComparisonError, match="unreadable"):
        kc.bench_results(tmp_path / "results.json")
    results = kc.bench_results(RESULTS)
    with pytest.raises(kc.ComparisonError, match="no corner"):
        kc.bench_rows(results, "ff_n40C_1v95", "sdff", "sdfxtp")
    results["corners"]["tt_025C_1v80"]["sdff"] = {"held": {"E_flop_fj": 30.0}}
    with pytest.raises(kc.ComparisonError, match="unreadable"):
        kc.bench_rows(results, "tt_025C_1v80", "sdff", "sdfxtp")


def test_page_divides_like_by_like():
    pdk_root()
    text = kc.page("tt_025C_1v80", results_path=RESULTS)
    tables = [block for block in text.split("\n\n") if block.startswith("| figure")]
    liberty = [block for block in tables if block.startswith("| figure | Grims, Liberty | kit, Liberty |")]
    bench = [block for block in tables if block.startswith("| figure | source, both sides |")]
    assert len(liberty) == 3 and len(bench) == 2 and len(tables) == 5
    for block in bench:
        sources = [line.split("|")[2].strip() for line in block.splitlines()[2:]]
        assert sources == ["flop layout bench", "flop layout bench", "LEF"]
        assert "Liberty" not in block
    assert "| clock energy per cycle, D held, worse state (fJ) | flop layout bench | 30 | 50 | 0.60 |" in bench[0]
    # The enable flop at its worse enable level, against a kit flop whose run failed: no ratio
    assert "| clock energy per cycle, D held, worse state (fJ) | flop layout bench | 26 | no figure (MeasureError" in bench[1]
    assert bench[1].splitlines()[3].endswith("| - |")
    assert "git commit 0000000" in text


@pytest.mark.parametrize("ours, kit", [((20.0, 24.0), (50.0, 40.0)), ((24.0, 20.0), (40.0, 50.0))])
def test_an_enable_flop_is_compared_at_its_worse_enable_level(ours, kit):
    def flop(de1, de0):
        return {"held": {"E_flop_fj": de1, "C_pin_ff": 3.0}, "held_de0": {"E_flop_fj": de0, "C_pin_ff": 3.5}}

    results = {"corners": {"tt_025C_1v80": {"sedff": flop(*ours), "sedfxtp": flop(*kit)}}}
    rows = kc.bench_rows(results, "tt_025C_1v80", "sedff", "sedfxtp")
    assert rows["clock energy per cycle, D held, worse state (fJ)"] == ("flop layout bench", 24.0, 50.0)
    assert rows["CLK pin capacitance, E_pin / vdd^2 (fF)"] == ("flop layout bench", 3.5, 3.5)


def test_an_enable_flop_that_lost_a_state_has_no_figure():
    results = {"corners": {"tt_025C_1v80": {
        "sedff": {"held": {"E_flop_fj": 20.0, "C_pin_ff": 3.0},
                  "held_de0": {"E_flop_fj": None, "flop_failure": "d1de0: Q lost"}},
        "sedfxtp": {"held": {"E_flop_fj": 50.0, "C_pin_ff": 2.0}}}}}
    rows = kc.bench_rows(results, "tt_025C_1v80", "sedff", "sedfxtp")
    assert all(ours == "no figure (d1de0: Q lost)" for _, ours, _ in rows.values())
