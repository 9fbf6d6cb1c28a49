"""Clock-supply rewrite."""

import pytest

from grims import clocknet
from conftest import ROOT, pdk_root

CASES = ROOT / "tests/cases/clocknet"
CANDIDATES = ROOT / "cells/grims12t_sdff_1/candidates"


def case(name):
    return (CASES / f"{name}.spice").read_text()


def device(text, name):
    """The words of one device line of a rewritten subckt."""
    return next(line.split() for line in text.splitlines() if line.split() and line.split()[0] == name)


def test_two_inverter_register_kit_style():
    result = clocknet.rewrite(case("kit_style"))
    assert [(i.input, i.output, i.nfets, i.pfets) for i in result.inverters] == [
        ("CLK", "ck1", ("X1",), ("X0",)), ("ck1", "ck2", ("X2",), ("X3",))]
    assert result.ports[-1] == "VCLK" and result.name == "kit_style_vclk"
    # both pfets' power terminals move, whichever side they are written on; bodies stay on VPB
    assert device(result.text, "X0")[1:5] == ["ck1", "CLK", "VCLK", "VPB"]
    assert device(result.text, "X3")[1:5] == ["VCLK", "ck1", "ck2", "VPB"]
    # nothing else moves: the nfets, the transmission gates and the output inverter
    assert device(result.text, "X2")[1:5] == ["VGND", "ck1", "ck2", "VNB"]
    assert device(result.text, "X6")[1:5] == ["VPWR", "m", "Q", "VPB"]
    statements = [line for line in result.text.splitlines() if not line.startswith("*")]
    assert sum(line.split().count("VCLK") for line in statements) == 3  # two pfets and the port


def test_one_inverter_register_ours():
    result = clocknet.rewrite(case("ours_style"))
    assert [(i.input, i.output) for i in result.inverters] == [("CLK", "ckb")]
    assert device(result.text, "XCKP")[1:5] == ["ckb", "CLK", "VCLK", "VPB"]
    assert device(result.text, "XQP")[1:5] == ["Q", "m", "VPWR", "VPB"]


def test_device_order_does_not_matter():
    p_first, n_first = clocknet.rewrite(case("ours_style")), clocknet.rewrite(case("n_first"))
    assert [(i.input, i.output, i.nfets, i.pfets) for i in p_first.inverters] == \
           [(i.input, i.output, i.nfets, i.pfets) for i in n_first.inverters]
    assert device(n_first.text, "XCKP")[1:5] == ["ckb", "CLK", "VCLK", "VPB"]


def test_no_inverter_on_the_clock_fails():
    with pytest.raises(clocknet.ClockNetError, match="no CMOS inverter"):
        clocknet.rewrite(case("no_inverter"))


def test_nfet_off_ground_is_no_inverter():
    result = clocknet.rewrite(case("nfet_off_ground"))
    assert [(i.input, i.output) for i in result.inverters] == [("CLK", "ckb")]
    assert device(result.text, "XTP")[1:5] == ["y", "CLK", "VPWR", "VPB"]  # the tristate's pfet stays on VPWR
    # alone, such a gate is no clock inverter: the rewrite refuses the netlist
    alone = "\n".join(line for line in case("nfet_off_ground").splitlines() if not line.startswith("XCK"))
    with pytest.raises(clocknet.ClockNetError):
        clocknet.rewrite(alone)


def test_hierarchical_netlist_is_flattened():
    result = clocknet.rewrite(case("hierarchical"))
    assert [(i.input, i.output) for i in result.inverters] == [("CLK", "ckb"), ("ckb", "ck")]
    assert device(result.text, "XXck_X1_XP")[1:5] == ["ckb", "CLK", "VCLK", "VPB"]
    assert device(result.text, "XXq_XP")[1:5] == ["Q", "m", "VPWR", "VPB"]  # Q's inverter is on m, not a clock
    assert device(result.text, "Cm")[1:3] == ["m", "VGND"]


def test_bad_ports_and_names_fail():
    with pytest.raises(clocknet.ClockNetError, match="not a port"):
        clocknet.rewrite(case("ours_style"), clock="CK")
    with pytest.raises(clocknet.ClockNetError, match="already names"):
        clocknet.rewrite(case("ours_style"), supply="ckb")
    with pytest.raises(clocknet.ClockNetError, match="no .subckt"):
        clocknet.rewrite("* nothing\n")


def test_candidates_clock_gates():
    """The candidates' own comments: K has CLK 4 and ckb 2 gates, C has CLK 6 and ckb 4."""
    assert clocknet.gate_counts((CANDIDATES / "sdff_keeper.spice").read_text()) == {"CLK": 4, "ckb": 2}
    assert clocknet.gate_counts((CANDIDATES / "sdff_clocked.spice").read_text()) == {"CLK": 6, "ckb": 4}


def test_kit_flop_read_in_place():
    text = (pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text()
    result = clocknet.rewrite(text, top="sky130_fd_sc_hd__sdfxtp_1")
    assert [(i.input, i.output) for i in result.inverters] == [("CLK", "a_27_47#"), ("a_27_47#", "a_193_47#")]
    assert result.ports == ("CLK", "D", "SCD", "SCE", "VGND", "VNB", "VPB", "VPWR", "Q", "VCLK")
    assert clocknet.gate_counts(text, top="sky130_fd_sc_hd__sdfxtp_1") == {"CLK": 2, "a_27_47#": 6, "a_193_47#": 4}
    # a clock buffer's fingers: one inverter, four pfets
    buffer = clocknet.rewrite(text, clock="A", top="sky130_fd_sc_hd__clkbuf_4")
    assert [len(i.pfets) for i in buffer.inverters] == [1, 4]
