"""Strict reading of ngspice logs."""

import shutil
import subprocess

import pytest
from conftest import ROOT, need

from grims.char.measure import Log, MeasureError, earliest, latest, signed_slew, within, worst

CASES = ROOT / "tests" / "cases" / "char"

GOOD = """\
delay_a              =  6.935607e-11 targ=  1.074356e-09 trig=  1.005000e-09
energy_a             =  1.296120e-04 from=  5.000000e-10 to=  3.000000e-09
leak_a = 3.2400000000e-12
"""


def test_good_values_and_fields():
    log = Log(GOOD)
    assert log.value("delay_a") == pytest.approx(6.935607e-11)
    assert log.value("DELAY_A") == pytest.approx(6.935607e-11)
    assert log.field("delay_a", "targ") == pytest.approx(1.074356e-09)
    assert log.field("energy_a", "to") - log.field("energy_a", "from") == pytest.approx(2.5e-9)
    assert log.value("leak_a") == pytest.approx(3.24e-12)


@pytest.mark.parametrize("text", [
    "Error: measure  tfail  when(WHEN) : out of interval\n",
    " .meas tran tfail when v(out)=2.0 td=0.5n cross=1 failed!\n",
    "tfail = failed\n",
    "Error: measure  tfail  trig(TARG) : out of interval\ntfail = 1.0e-9\n",
])
def test_failed_measure_is_an_error(text):
    with pytest.raises(MeasureError, match="tfail"):
        Log(GOOD + text).value("tfail")


def test_missing_measure_is_an_error():
    with pytest.raises(MeasureError, match="missing_one.*missing"):
        Log(GOOD).value("missing_one")


@pytest.mark.parametrize("token", ["1.2.3e-9", "abc", "1e-9x", "nan", "NaN", "inf", "-inf", "1,5"])
def test_garbled_or_non_finite_number_is_an_error(token):
    with pytest.raises(MeasureError, match="bad_one"):
        Log(f"bad_one = {token}\n").value("bad_one")


def test_duplicate_name_is_an_error():
    with pytest.raises(MeasureError, match="leak_a.*2 times"):
        Log(GOOD + "leak_a = 1e-12\n").value("leak_a")


def test_missing_field_is_an_error():
    with pytest.raises(MeasureError, match="leak_a.*targ"):
        Log(GOOD).field("leak_a", "targ")


def ngspice_log(tmp_path, deck):
    need("ngspice")
    shutil.copy(CASES / deck, tmp_path / deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    run = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return Log(run.stdout + run.stderr, deck)


def test_real_ngspice_log(tmp_path):
    """An RC of 100 ps: the 50 % crossing is tau ln 2 after the input's; a threshold never reached fails."""
    log = ngspice_log(tmp_path, "rc_step.cir")
    assert log.value("cross") == pytest.approx(1e3 * 100e-15 * 0.693147, rel=0.01)
    with pytest.raises(MeasureError, match="tail failed"):
        log.value("tail")


def test_crossing_just_inside_and_just_past_the_window(tmp_path):
    log = ngspice_log(tmp_path, "rc_step.cir")
    crossing = log.field("cross", "targ")
    assert within("cross", crossing, 1e-9, crossing + 1e-13) == crossing
    with pytest.raises(MeasureError, match="cross.*outside its window"):
        within("cross", crossing, 1e-9, crossing - 1e-13)
    with pytest.raises(MeasureError, match="outside its window"):
        within("cross", crossing, crossing + 1e-13, 2e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_helpers_in_both_orders(order):
    rising, falling = (1.0e-9, 1.2e-9), (1.2e-9, 1.0e-9)  # (20 %, 80 %) crossings
    for pair in (rising, falling):
        assert latest(*pair[::order]) == 1.2e-9
        assert earliest(*pair[::order]) == 1.0e-9
    assert worst(*(0.0024, 0.0025)[::order]) == 0.0025
    assert worst(*(-0.002, 0.001)[::order]) == 0.001
    with pytest.raises(MeasureError):
        worst(*(0.002, float("nan"))[::order])
    with pytest.raises(MeasureError):
        latest(*(1e-9, float("nan"))[::order])


def test_signed_slew_catches_a_swapped_edge():
    assert signed_slew("s", 2e-11, rising=True) == 2e-11
    assert signed_slew("s", -2e-11, rising=False) == 2e-11
    with pytest.raises(MeasureError, match="a rising edge, and a falling one was expected"):
        signed_slew("s", 2e-11, rising=False)
    with pytest.raises(MeasureError, match="a falling edge, and a rising one was expected"):
        signed_slew("s", -2e-11, rising=True)
    with pytest.raises(MeasureError):
        signed_slew("s", 0.0, rising=True)
