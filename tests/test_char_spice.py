"""ngspice runs that fail."""

import shutil

import pytest
from conftest import ROOT, need

from grims.char import run, spice

CASES = ROOT / "tests" / "cases" / "char"


def copied(tmp_path, name):
    need("ngspice")
    shutil.copy(CASES / name, tmp_path / name)
    return tmp_path / name


def test_good_run_writes_one_thread_spiceinit(tmp_path):
    text = spice.run(copied(tmp_path, "rc_step.cir"), tmp_path)
    assert "cross" in text
    assert (tmp_path / ".spiceinit").read_text().splitlines()[:3] == ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"]


@pytest.mark.parametrize("deck, words", [("missing_include.cir", "exited with 1.*Could not find include"), ("no_quit.cir", "did not reach the end")])
def test_bad_run_is_an_error(tmp_path, deck, words):
    with pytest.raises(spice.SpiceError, match=words):
        spice.run(copied(tmp_path, deck), tmp_path)


def test_run_needs_the_waveform(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(run, "WAVEFORM_JSON", tmp_path / "waveform.json")
    assert run.main(["--corner", "tt_025C_1v80"]) == 1
    assert "python3 -m grims.char.waveform" in capsys.readouterr().err


def test_run_refuses_an_unknown_corner_or_cell(capsys):
    assert run.main(["--corner", "ff_n40C_1v95"]) == 1
    assert run.main(["--corner", "tt_025C_1v80", "--cells", "grims12t_nand2_1"]) == 1
    assert "unknown cells" in capsys.readouterr().err
