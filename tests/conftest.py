import os
import shutil
import subprocess
import time
from contextlib import contextmanager
from pathlib import Path

import pytest

from grims import celldef

ROOT = Path(__file__).resolve().parent.parent
CELLS = celldef.library_cells()


def need(tool):
    """The path of TOOL; a missing tool fails the test, never skips it."""
    path = shutil.which(tool)
    assert path, f"{tool} is not on PATH"
    return path


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    assert root and (Path(root) / "sky130A").is_dir(), "PDK_ROOT does not hold sky130A"
    return Path(root)


def magic(script, env=None, cwd=ROOT):
    """Run a Magic Tcl script through tech/batch.tcl; return its stdout. Fails on a non-zero exit."""
    need("magic")
    rc = pdk_root() / "sky130A/libs.tech/magic/sky130A.magicrc"
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(ROOT / "tech/batch.tcl")],
                         cwd=cwd, env={**os.environ, **(env or {}), "GRIMS_SCRIPT": str(script)},
                         stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, f"magic failed on {script}: {run.stderr[-2000:]}"
    return run.stdout


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def progress(request):
    """Context manager that names a long fixture's step as it starts and ends, with its time.

    The lines bypass pytest's capture, so they show while the tool runs."""
    plugins = request.config.pluginmanager
    reporter, capture = plugins.get_plugin("terminalreporter"), plugins.get_plugin("capturemanager")

    def say(line):
        with capture.global_and_fixture_disabled():
            reporter.write_line(line)

    @contextmanager
    def step(text):
        say(f"[start] {text}")
        began = time.monotonic()
        yield
        say(f"[done] {text} ({time.monotonic() - began:.1f} s)")

    return step
