"""Make's environment checks."""

import os
import shutil
import subprocess

from conftest import ROOT, need


def make_dry_run(env, goal="build"):
    need("make")
    run = subprocess.run(["make", "-n", goal], cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    return run.returncode, run.stdout + run.stderr


def environment(**changes):
    env = {key: value for key, value in os.environ.items() if key not in changes}
    env.update({key: value for key, value in changes.items() if value is not None})
    return env


def test_flow_home_unset_stops_with_its_name():
    code, text = make_dry_run(environment(FLOW_HOME=None))
    assert code != 0
    assert "FLOW_HOME is not set" in text
    assert len([line for line in text.splitlines() if "***" in line]) == 1


def test_flow_home_without_platform_stops(tmp_path):
    code, text = make_dry_run(environment(FLOW_HOME=str(tmp_path)))
    assert code != 0 and "holds no platforms/sky130hd" in text


def test_pdk_root_unset_stops_with_its_name():
    code, text = make_dry_run(environment(PDK_ROOT=None))
    assert code != 0 and "PDK_ROOT is not set" in text


def test_pdk_root_without_kit_stops(tmp_path):
    code, text = make_dry_run(environment(PDK_ROOT=str(tmp_path)))
    assert code != 0 and "holds no sky130A kit" in text


def test_missing_tool_stops_with_its_name(tmp_path):
    # Link every tool but magic into a bare PATH
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    for tool in ("xschem", "netgen", "ngspice", "openroad", "klayout", "signoff", "python3"):
        (bin_dir / tool).symlink_to(need(tool))
    code, text = make_dry_run(environment(PATH=f"{bin_dir}{os.pathsep}/usr/bin{os.pathsep}/bin"))
    assert not shutil.which("magic", path=f"{bin_dir}{os.pathsep}/usr/bin{os.pathsep}/bin")
    assert code != 0 and "magic is not on PATH" in text


def test_full_environment_passes_the_checks():
    code, text = make_dry_run(os.environ.copy())
    assert "***" not in text, text[-2000:]
    assert code == 0


def test_pending_needs_no_environment():
    code, text = make_dry_run(environment(PDK_ROOT=None, FLOW_HOME=None), goal="pending")
    assert code == 0, text
