"""Cell definitions (grims.celldef): the library's load, bad ones fail with their file named."""

import shutil
import subprocess
import sys

import pytest

from conftest import CELLS, ROOT
from grims import celldef, liberty
from grims.celldef import DefinitionError

CASES = ROOT / "tests/cases/celldef"
INV = "grims12t_inv_1"
SDFF = "grims12t_sdff_1"


def tree(tmp_path, name=INV, text=None, cells=None):
    """A project root in tmp_path: the sign-off configuration's [library] and one cell's symbol, layout
    and definition (TEXT, else the committed one)."""
    (tmp_path / "signoff").mkdir(exist_ok=True)
    listed = ", ".join(f'"{cell}"' for cell in (cells or [name]))
    (tmp_path / celldef.SIGNOFF_CONFIG).write_text(f"[library]\ncells = [{listed}]\n")
    folder = tmp_path / "cells" / name
    folder.mkdir(parents=True, exist_ok=True)
    for suffix in (".sym", ".mag"):
        shutil.copy(ROOT / "cells" / name / f"{name}{suffix}", folder)
    (folder / "cell.toml").write_text(text if text is not None else celldef.definition_path(name).read_text())
    return tmp_path


def changed(name, old, new):
    """The committed definition of NAME with OLD replaced by NEW (OLD must be there)."""
    text = celldef.definition_path(name).read_text()
    assert old in text, f"{old!r} is not in {name}'s definition"
    return text.replace(old, new)


def run_command(*args):
    return subprocess.run([sys.executable, "-m", "grims.celldef", *args], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)


# Library cells

@pytest.mark.parametrize("cell", CELLS)
def test_library_cell_has_a_definition_that_loads(cell):
    assert celldef.definition_path(cell).is_file()
    assert celldef.load(cell)["name"] == cell
    celldef.check(cell)


def test_inverter_as_the_characteriser_takes_it():
    cell = celldef.load(INV)
    assert cell["pins"] == {"A": {"direction": "input"}, "Y": {"direction": "output", "function": "!A"}}
    assert cell["leakage"] == [("!A", {"A": 0}), ("A", {"A": 1})]
    assert cell["arcs"] == [{"related_pin": "A", "pin": "Y", "timing_sense": "negative_unate",
                             "timing_type": "combinational", "side": {}}]
    assert cell["capacitance_point"] == (2, 2) and len(cell["index_slew_ns"]) == 7


def test_tap_has_one_leakage_state_and_no_pin():
    cell = celldef.load("grims12t_tap_1")
    assert (cell["pins"], cell["leakage"], cell["arcs"]) == ({}, [("", {})], [])


def test_flop_leakage_is_every_state():
    states = celldef.load(SDFF)["leakage"]
    assert len(states) == 32 and len({when for when, _ in states}) == 32
    assert states[0] == ("!CLK&!D&!SE&!SI&!Q", {"CLK": 0, "D": 0, "SE": 0, "SI": 0, "Q": 0})
    assert states[1][0] == "!CLK&!D&!SE&!SI&Q"
    assert states[-1][0] == "CLK&D&SE&SI&Q"


def test_flop_output_is_the_liberty_state():
    cell = celldef.load(SDFF)
    assert cell["pins"]["Q"]["function"] == celldef.FLOP_STATE == liberty.FF_STATE[0]
    assert cell["flop"] == {"clocked_on": "CLK", "next_state": "(D&!SE) | (SI&SE)", "output": "Q",
                            "data": "D", "scan_in": "SI", "scan_enable": "SE"}


def test_listed_leakage_states_equal_all(tmp_path):
    root = tree(tmp_path, text=changed(INV, 'leakage = "all"', "leakage = [{ A = 0 }, { A = 1 }]"))
    assert celldef.load(INV, root) == celldef.load(INV)


def test_list_command_prints_the_library():
    run = run_command("list")
    assert run.returncode == 0, run.stderr
    assert run.stdout.split() == CELLS


def test_check_command_passes_the_library():
    run = run_command("check")
    assert run.returncode == 0, run.stderr
    assert run.stdout.count("agrees with its symbol and layout") == len(CELLS)


# A listed cell without a definition

def test_listed_folder_without_definition_fails(tmp_path):
    root = tree(tmp_path, cells=[INV, "grims12t_nand2_1"])
    folder = root / "cells/grims12t_nand2_1"
    folder.mkdir()
    shutil.copy(ROOT / f"cells/{INV}/{INV}.sym", folder / "grims12t_nand2_1.sym")
    with pytest.raises(DefinitionError, match="cells/grims12t_nand2_1/cell.toml is missing"):
        celldef.library(root)


def test_listed_cell_without_folder_fails_the_command(tmp_path):
    root = tree(tmp_path)
    shutil.copy(CASES / "grims12t.toml", root / celldef.SIGNOFF_CONFIG)
    run = run_command("--root", str(root), "list")
    assert run.returncode == 1 and run.stdout == ""
    assert run.stderr.count("\n") == 1 and "cells/grims12t_nand2_1/cell.toml is missing" in run.stderr


@pytest.mark.parametrize("text", ["[library]\ncells = []\n", "[library]\ncells = \"grims12t_inv_1\"\n",
                                  '[library]\ncells = ["grims12t_inv_1", "grims12t_inv_1"]\n', "[library\n", "library = 3\n", '[library]\ncells = ["grims12t inv_1"]\n', ""])
def test_bad_library_list_fails(tmp_path, text):
    root = tree(tmp_path)
    (root / celldef.SIGNOFF_CONFIG).write_text(text)
    with pytest.raises(DefinitionError, match="signoff/grims12t.toml"):
        celldef.library_cells(root)


def test_missing_library_config_fails(tmp_path):
    with pytest.raises(DefinitionError, match="signoff/grims12t.toml: cannot be read"):
        celldef.library_cells(tmp_path)


# Definitions at odds with their cell

def test_pin_not_on_symbol_fails(tmp_path):
    root = tree(tmp_path, text=(CASES / "pin_not_on_symbol.toml").read_text())
    celldef.load(INV, root)
    with pytest.raises(DefinitionError, match=r"cells/grims12t_inv_1/cell.toml: pins Z are not on .*grims12t_inv_1.sym"):
        celldef.check(INV, root)


def test_symbol_pin_not_defined_fails(tmp_path):
    root = tree(tmp_path, text=changed(INV, 'VNB = { direction = "inout", kind = "ground" }\n', ""))
    with pytest.raises(DefinitionError, match="pins VNB are not defined"):
        celldef.check(INV, root)


def test_sites_one_past_layout_width_fails(tmp_path):
    root = tree(tmp_path, text=(CASES / "wrong_sites.toml").read_text())
    with pytest.raises(DefinitionError, match=r"cell.toml: sites 4, but .*grims12t_inv_1.mag is 1.38 um wide \(3 sites\)"):
        celldef.check(INV, root)


def test_garbled_layout_fails(tmp_path):
    root = tree(tmp_path)
    layout = root / f"cells/{INV}/{INV}.mag"
    layout.write_text(layout.read_text().replace("string FIXED_BBOX", "string FIXED_BOX"))
    with pytest.raises(DefinitionError, match="grims12t_inv_1.mag: cannot be read"):
        celldef.check(INV, root)


# Garbled or out-of-schema definitions

def test_garbled_toml_fails_with_its_file_name(tmp_path):
    root = tree(tmp_path, text=(CASES / "garbled.toml").read_text())
    with pytest.raises(DefinitionError, match=r"cells/grims12t_inv_1/cell.toml: not TOML"):
        celldef.load(INV, root)
    with pytest.raises(DefinitionError, match="garbled.toml: not TOML"):
        celldef.read(CASES / "garbled.toml")


@pytest.mark.parametrize("old,new,message", [
    ("sites = 3", "sites = 0", "sites 0"),
    ('kind = "combinational"', 'kind = "latch"', "kind 'latch'"),
    ('sites = 3', 'sites = 3\ndrive = "x1"', "unknown keys drive"),
    ('function = "Y = !A"', 'function = "Y = !B"', "B is no input pin"),
    ('function = "Y = !A"', 'function = "Y = !A &"', "cannot be parsed as a Liberty function"),
    ('function = "Y = !A"', 'function = "Y = A ? 0 : 1"', "cannot be parsed as a Liberty function"),
    ('function = "Y = !A"', 'function = "Y <= !A"', "not OUTPUT = expression"),
    ('A = { direction = "input", kind = "data" }', 'A = { direction = "input", kind = "power" }', "a power pin is inout"),
    ('A = { direction = "input", kind = "data" }', 'A = { direction = "input" }', "pin A needs direction and kind"),
    ('VPB = { direction = "inout", kind = "power" }\nVPWR = { direction = "inout", kind = "power" }\n', "",
     "a power and a ground pin"),
    ('timing_sense = "negative_unate"', 'timing_sense = "negative"', "timing_sense 'negative'"),
    ('related_pin = "A"', 'related_pin = "Y"', "related_pin must be an input"),
    ('timing_type = "combinational"', 'timing_type = "combinational"\nside = { A = 0 }', "side must hold every other input"),
    ('leakage = "all"', 'leakage = "some"', 'leakage must be "all"'),
    ('leakage = "all"', "leakage = [{ A = 0 }, { A = 2 }]", "at 0 or 1"),
    ('leakage = "all"', "leakage = [{ A = 0 }, { A = 0 }]", "a state twice"),
    ("capacitance_point = [2, 2]", "capacitance_point = [7, 2]", "capacitance_point \\[7, 2\\]"),
    ("capacitance_point = [2, 2]", "capacitance_point = [2, -1]", "capacitance_point \\[2, -1\\]"),
    ("own_load_pf = 0.005", "own_load_pf = 0.0", "own_load_pf 0.0 is not a positive number"),
    ("own_load_pf = 0.005\n", "", "lacks own_load_pf"),
    ("index_slew_ns = [0.01, 0.0230506,", "index_slew_ns = [0.0230506, 0.0230506,", "index_slew_ns is not a rising list"),
    ("drive_ohms = 20e3", "drive_ohms = 20e3\nclock_to_q_ns = 1.5", "unknown keys clock_to_q_ns"),
])
def test_bad_inverter_fails(tmp_path, old, new, message):
    root = tree(tmp_path, text=changed(INV, old, new))
    with pytest.raises(DefinitionError, match=f"cells/grims12t_inv_1/cell.toml: .*{message}"):
        celldef.load(INV, root)


def test_last_index_point_loads(tmp_path):
    """The index's last point is one step inside the limit that [7, 2] passes."""
    root = tree(tmp_path, text=changed(INV, "capacitance_point = [2, 2]", "capacitance_point = [6, 6]"))
    assert celldef.load(INV, root)["capacitance_point"] == (6, 6)


@pytest.mark.parametrize("old,new,message", [
    (" on CLK rise", " on CLK fall", "not 'OUTPUT <= expression"),
    (" on CLK rise", " on D rise", "D is not the clock pin CLK"),
    ("(D&!SE) | (SI&SE)", "SE ? SI : D", "cannot be parsed as a Liberty function"),
    ('SE = { direction = "input", kind = "scan_enable" }', 'SE = { direction = "input", kind = "data" }',
     "one input pin of kind data, not 2"),
    ('SI = { direction = "input", kind = "scan" }', 'SI = { direction = "input", kind = "clock" }',
     "one input pin of kind clock, not 2"),
    ('function = "Q <=', 'function = "QN <=', "QN must be the flop's one output pin"),
    ("(D&!SE) | (SI&SE)", "(D&!SE) | (SI&SE) | CLK", "CLK is no input pin"),
    ("clock_to_q_ns = 1.5\n", "", "lacks clock_to_q_ns"),
    ('sites = 19', 'sites = 19\n\n[[arcs]]\nrelated_pin = "CLK"\npin = "Q"\ntiming_sense = "non_unate"\n'
     'timing_type = "combinational"\n', "give no arcs"),
    ('leakage = "all"', "leakage = [{ CLK = 0, D = 0, SE = 0, SI = 0 }]", "must give every one of CLK, D, SE, SI, Q"),
])
def test_bad_flop_fails(tmp_path, old, new, message):
    root = tree(tmp_path, SDFF, changed(SDFF, old, new))
    with pytest.raises(DefinitionError, match=f"cells/grims12t_sdff_1/cell.toml: .*{message}"):
        celldef.load(SDFF, root)


def test_tap_with_a_signal_pin_fails(tmp_path):
    text = changed("grims12t_tap_1", "[pins]\n", '[pins]\nA = { direction = "input", kind = "data" }\n')
    root = tree(tmp_path, "grims12t_tap_1", text)
    with pytest.raises(DefinitionError, match="a tap cell has supply pins alone"):
        celldef.load("grims12t_tap_1", root)


# Enable flops

ENABLE_PIN = 'SI = { direction = "input", kind = "scan" }\nDE = { direction = "input", kind = "enable" }'
ENABLE_FUNCTION = "(SI&SE) | (D&DE&!SE) | (Q&!DE&!SE)"


def test_enable_flop_reads_its_output(tmp_path):
    text = changed(SDFF, 'SI = { direction = "input", kind = "scan" }', ENABLE_PIN)
    root = tree(tmp_path, SDFF, text.replace("(D&!SE) | (SI&SE)", ENABLE_FUNCTION))
    flop = celldef.load(SDFF, root)["flop"]
    assert (flop["enable"], flop["next_state"]) == ("DE", ENABLE_FUNCTION)


def test_output_in_next_state_needs_an_enable(tmp_path):
    root = tree(tmp_path, SDFF, changed(SDFF, "(D&!SE) | (SI&SE)", "(D&!SE) | (SI&SE&Q)"))
    with pytest.raises(DefinitionError, match="Q is no input pin"):
        celldef.load(SDFF, root)


def test_second_enable_fails(tmp_path):
    text = changed(SDFF, 'SI = { direction = "input", kind = "scan" }', ENABLE_PIN + '\nEN = { direction = "input", kind = "enable" }')
    root = tree(tmp_path, SDFF, text.replace("(D&!SE) | (SI&SE)", ENABLE_FUNCTION))
    with pytest.raises(DefinitionError, match="at most one input pin of kind enable, not 2"):
        celldef.load(SDFF, root)
