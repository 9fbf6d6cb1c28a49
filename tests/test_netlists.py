"""Schematic netlists of the cells."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from grims import celldef
from grims.netlist import case_clashes, small_nfets, subckt_ports, symbol_ports

ROOT = Path(__file__).resolve().parents[1]
NETLIST_SH = ROOT / "scripts" / "netlist.sh"
CASES = ROOT / "tests" / "cases"
CELLS = celldef.library_cells()


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    assert root and Path(root, "sky130A").is_dir(), "PDK_ROOT is not set to an open_pdks install"
    return root


def run_netlist(cell, outdir, home, path_prefix=None):
    """Run scripts/netlist.sh with a fresh HOME; return the CompletedProcess."""
    home.mkdir(exist_ok=True)
    env = dict(os.environ, HOME=str(home), PDK_ROOT=pdk_root())
    if path_prefix:
        env["PATH"] = f"{path_prefix}{os.pathsep}{env['PATH']}"
    return subprocess.run([str(NETLIST_SH), str(cell), str(outdir)], env=env,
                          capture_output=True, text=True, timeout=60)


def netlist(cell, tmp_path):
    """Netlist of a cell name or .sch path, written into tmp_path; fails the test on error."""
    assert shutil.which("xschem"), "xschem is not on PATH"
    result = run_netlist(cell, tmp_path / "out", tmp_path / "home")
    assert result.returncode == 0, result.stderr + result.stdout
    return tmp_path / "out" / f"{Path(str(cell)).stem}.spice"


def device_lines(path):
    """Uncommented instance lines (X or M) of a netlist."""
    return [line for line in path.read_text().splitlines() if line[:1] in ("X", "M")]


def start_ngspice_op(tmp_path, netlist_path):
    """Start an op point of X1 (D G S B) at Vds = Vgs = 1.8 V, tt corner, one thread."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    run = tmp_path / "sim"
    run.mkdir()
    (run / ".spiceinit").write_text("set num_threads=1\n")
    deck = run / "op.cir"
    deck.write_text(
        "* R2 op point\n"
        f".lib {pdk_root()}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
        f".include {netlist_path}\n"
        f"X1 d g 0 0 {netlist_path.stem}\n"
        "Vd d 0 1.8\nVg g 0 1.8\n"
        ".control\nset num_threads=1\nop\nprint i(Vd)\n.endc\n.end\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    return subprocess.Popen(["ngspice", "-b", deck.name], cwd=run, env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


@pytest.fixture(scope="module")
def r2_sims(tmp_path_factory, progress):
    """{case: (netlist, ngspice returncode, log)} for both R2 cases.

    Loading the combined models takes about 10 s, so the two runs go side by side.
    """
    started = {}
    done = {}
    with progress("xschem, ngspice: op points of the 2 R2 cases"):
        for case in ("r2_special_nfet", "r2_bad_nfet"):
            tmp = tmp_path_factory.mktemp(case)
            path = netlist(CASES / case / f"{case}.sch", tmp)
            started[case] = (path, start_ngspice_op(tmp, path))
        for case, (path, proc) in started.items():
            log, _ = proc.communicate(timeout=120)
            done[case] = (path, proc.returncode, log)
    return done


# (a) every cell netlists and opens with .subckt CELL, ports in the symbol's order.

def test_cells_found():
    assert {"grims12t_inv_1", "grims12t_tap_1"} <= set(CELLS)


@pytest.mark.parametrize("cell", CELLS)
def test_cell_netlist_ports_follow_symbol(cell, tmp_path):
    path = netlist(cell, tmp_path)
    assert subckt_ports(path) == (cell, symbol_ports(ROOT / "cells" / cell / f"{cell}.sym"))
    assert small_nfets(path) == [], "an nfet under 0.42 um must be special_nfet_01v8 (R2)"


def test_inv_1_netlist(tmp_path):
    path = netlist("grims12t_inv_1", tmp_path)
    assert subckt_ports(path) == ("grims12t_inv_1", ["A", "VGND", "VNB", "VPB", "VPWR", "Y"])
    devices = sorted(device_lines(path))
    assert devices == [
        "XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1",
        "XM2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 m=1",
    ]
    assert small_nfets(path) == []


def test_tap_1_netlist_has_ports_and_no_devices(tmp_path):
    path = netlist("grims12t_tap_1", tmp_path)
    assert subckt_ports(path) == ("grims12t_tap_1", ["VGND", "VPWR"])
    assert device_lines(path) == []
    assert path.read_text().rstrip().endswith(".ends")


def test_netlist_sh_fails_on_pin_mismatch(tmp_path):
    """xschem exits 10 when symbol and schematic pins differ; the script must fail."""
    assert shutil.which("xschem"), "xschem is not on PATH"
    src = ROOT / "cells" / "grims12t_inv_1"
    work = tmp_path / "cell"
    work.mkdir()
    shutil.copy(src / "grims12t_inv_1.sch", work / "mismatch.sch")
    (work / "mismatch.sym").write_text(
        (src / "grims12t_inv_1.sym").read_text().replace("name=Y dir=out", "name=Z dir=out"))
    result = run_netlist(work / "mismatch.sch", tmp_path / "out", tmp_path / "home")
    assert result.returncode != 0
    assert "xschem failed" in result.stderr


def test_netlist_sh_fails_without_subckt(tmp_path):
    """An xschem that exits 0 but writes a commented top level (R1) must fail the script."""
    fake = tmp_path / "bin"
    fake.mkdir()
    r1 = CASES / "r1_no_lvs_netlist" / "grims12t_inv_1.spice"
    (fake / "xschem").write_text(
        "#!/bin/sh\n"
        "while [ $# -gt 0 ]; do case $1 in -o) o=$2; shift;; -N) n=$2; shift;; esac; shift; done\n"
        f'cp "{r1}" "$o/$n"\n')
    (fake / "xschem").chmod(0o755)
    result = run_netlist("grims12t_inv_1", tmp_path / "out", tmp_path / "home", path_prefix=fake)
    assert result.returncode != 0
    assert "does not open with .subckt grims12t_inv_1" in result.stderr


# (b) R1: a netlist written without lvs_netlist has no .subckt and is refused.

def test_r1_no_lvs_netlist_refused():
    path = CASES / "r1_no_lvs_netlist" / "grims12t_inv_1.spice"
    assert "**.subckt grims12t_inv_1" in path.read_text()
    with pytest.raises(ValueError, match="not .subckt"):
        subckt_ports(path)


# (c) R2: under 0.42 um an nfet is special_nfet_01v8.

def test_r2_special_nfet_netlists_and_simulates(r2_sims):
    path, returncode, log = r2_sims["r2_special_nfet"]
    assert device_lines(path) == ["XM1 D G S B sky130_fd_pr__special_nfet_01v8 L=0.15 W=0.36 nf=1 m=1"]
    assert small_nfets(path) == []
    assert "could not find a valid modelname" not in log
    assert returncode == 0, log
    match = re.search(r"^i\(vd\)\s*=\s*(\S+)", log, re.M | re.I)
    assert match, log
    assert abs(float(match.group(1))) > 1e-6  # on at Vgs = 1.8 V: about 0.18 mA


def test_r2_bad_nfet_flagged(r2_sims):
    path, _, _ = r2_sims["r2_bad_nfet"]
    assert device_lines(path) == ["XM1 D G S B sky130_fd_pr__nfet_01v8 L=0.15 W=0.36 nf=1 m=1"]
    assert small_nfets(path) == [("XM1", 0.36)]


def test_r2_bad_nfet_has_no_model_bin(r2_sims):
    """The premise of R2: ngspice finds no nfet_01v8 bin at W 0.36 um."""
    _, returncode, log = r2_sims["r2_bad_nfet"]
    assert returncode != 0
    assert "could not find a valid modelname" in log


# (d) small_nfets boundary and W forms.

@pytest.mark.parametrize("w, flagged", [
    ("0.42", False), ("0.415", True), ("4.2e-07", False), ("4.15e-07", True),
    ("0.415u", True), ("0.42u", False), ("0.84 nf=2", False), ("0.83 nf=2", True),
])
def test_small_nfets_boundary(tmp_path, w, flagged):
    path = tmp_path / "w.spice"
    path.write_text(
        ".subckt w D G S B\n"
        f"XM1 D G S B sky130_fd_pr__nfet_01v8 L=0.15 W={w} m=1\n"
        "XM2 D G S B sky130_fd_pr__special_nfet_01v8 L=0.15 W=0.36 nf=1 m=1\n"
        ".ends\n")
    assert bool(small_nfets(path)) == flagged


def test_small_nfets_continuation_line(tmp_path):
    path = tmp_path / "c.spice"
    path.write_text(".subckt c D G S B\nXM1 D G S B sky130_fd_pr__nfet_01v8 L=0.15\n+ W=0.36 nf=1\n.ends\n")
    assert small_nfets(path) == [("XM1", 0.36)]
    assert subckt_ports(path) == ("c", ["D", "G", "S", "B"])


@pytest.mark.parametrize("text", [
    "",
    "* only a comment\n",
    "\x00\x01\x02",
    "+ W=0.36\n",
    ".subckt g D G S B\nXM1 D G S B sky130_fd_pr__nfet_01v8 L=0.15 W='0.36\n.ends\n",
    ".subckt g D G S B\nXM1 D G S B sky130_fd_pr__nfet_01v8 L=0.15 W=wide\n.ends\n",
    ".subckt g D G S B\nXM1 D G S B sky130_fd_pr__nfet_01v8 L=0.15\n.ends\n",
    "{[ not spice ]}\n",
])
def test_garbled_netlist_raises(tmp_path, text):
    path = tmp_path / "g.spice"
    path.write_text(text)
    with pytest.raises(ValueError):
        small_nfets(path)


def test_subckt_ports_continuation(tmp_path):
    path = tmp_path / "s.spice"
    path.write_text("* header\n\n.subckt s A B\n+ C D params: x=1\n.ends\n")
    assert subckt_ports(path) == ("s", ["A", "B", "C", "D"])


def test_symbol_ports_order_rules(tmp_path):
    """sim_pinnumber on every pin sorts them; otherwise file order (as xschem 3.4.7 does)."""
    head = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {type=subcircuit}\nV {}\nS {}\nE {}\n"
    sorted_sym = tmp_path / "sorted.sym"
    sorted_sym.write_text(head + "B 5 0 0 1 1 {name=Y dir=out sim_pinnumber=2}\n"
                                 "B 5 0 0 1 1 {name=A dir=in sim_pinnumber=1}\n")
    assert symbol_ports(sorted_sym) == ["A", "Y"]
    partial = tmp_path / "partial.sym"
    partial.write_text(head + "B 5 0 0 1 1 {name=Y dir=out sim_pinnumber=2}\n"
                              "B 5 0 0 1 1 {name=A dir=in}\n")
    assert symbol_ports(partial) == ["Y", "A"]
    for bad in ("B 5 0 0 1 1 {name=A dir=in\n", "B 5 0 0 1 1 {dir=in}\n", "Q 5 {}\n", ""):
        garbled = tmp_path / "garbled.sym"
        garbled.write_text(head + bad)
        with pytest.raises(ValueError):
            symbol_ports(garbled)


# Node names that SPICE reads as a port

@pytest.mark.parametrize("cell", CELLS)
def test_no_node_is_a_port_in_another_case(cell, tmp_path):
    assert case_clashes(netlist(cell, tmp_path)) == []


def test_a_node_spelled_as_a_port_is_found():
    assert case_clashes(CASES / "flopclock" / "sedff_d_joined.spice") == [("d", "D")]


def test_a_garbled_netlist_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text("X1 a b c d sky130_fd_pr__nfet_01v8\n")
    with pytest.raises(ValueError, match="not .subckt"):
        case_clashes(path)
