"""Clock-path device flavour bench."""

import pytest

from grims import clocknet
from grims.study import clockdevices
from conftest import ROOT

CASES = ROOT / "tests/cases/clockdevices"


def others(name, cell="latch"):
    nets, found = clockdevices.clock_devices((CASES / f"{name}.spice").read_text(), cell)
    return nets, clockdevices.other_flavour(found)


def test_clock_flavours_count_zero():
    nets, found = others("latch_ok")
    assert nets == ["CLK", "ckb"]
    assert found == []


def test_hvt_inverter_pfet_counts_one():
    assert others("latch_hvt_inverter")[1] == [("X1", "CLK", "sky130_fd_pr__pfet_01v8_hvt")]


def test_hvt_on_the_local_clock_counts_too():
    assert [device[0] for device in others("latch_two_hvt")[1]] == ["X1", "X3"]


def test_low_threshold_nfet_counts():
    assert others("latch_lvt_nfet")[1] == [("X2", "CLK", "sky130_fd_pr__nfet_01v8_lvt")]


def test_inverter_inside_an_instance_counts():
    nets, found = others("in_instance")
    assert len(nets) == 2 and len(found) == 1 and found[0][2].endswith("pfet_01v8_hvt")


def test_clock_without_inverter_fails():
    with pytest.raises(clocknet.ClockNetError, match="no inverter"):
        others("no_inverter")


def test_cut_netlist_fails():
    with pytest.raises(clocknet.ClockNetError, match="no .ends"):
        others("no_ends")


def test_cell_without_clock_port_fails():
    text = (CASES / "latch_ok.spice").read_text().replace(" CLK D ", " CK D ", 1)
    with pytest.raises(clocknet.ClockNetError, match="not a port"):
        clockdevices.clock_devices(text, "latch")


def test_missing_cell_fails():
    with pytest.raises(clocknet.ClockNetError, match="no .subckt"):
        clockdevices.clock_devices((CASES / "latch_ok.spice").read_text(), "grims12t_nokit_1")


def test_main_prints_the_figure(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "latch_hvt_inverter.spice"))
    assert clockdevices.main(["latch"]) == 0
    out = capsys.readouterr().out
    assert "X1 gate CLK sky130_fd_pr__pfet_01v8_hvt: other flavour" in out
    assert out.splitlines()[-1] == "other_flavour = 1"


def test_main_without_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    assert clockdevices.main(["latch"]) == 1
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert clockdevices.main(["latch"]) == 1


@pytest.mark.parametrize("cell", ["grims12t_sdff_1", "grims12t_sedff_1"])
def test_flop_schematics_count(cell):
    """The schematic netlists of the flops: their clock gates, counted from the .sch files' devices."""
    path = ROOT / f"build/netlist/{cell}.spice"
    assert path.exists(), f"{path} is not built: run make cells"
    nets, found = clockdevices.clock_devices(path.read_text(), cell)
    assert [net.lower() for net in nets] == ["clk", "ckb"]
    assert len(found) == 10
    assert clockdevices.other_flavour(found) == []
