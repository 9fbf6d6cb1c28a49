"""Planted-bug patches of the sign-off faults."""

import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = tomllib.loads((ROOT / "signoff" / "grims12t.toml").read_text())
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def git_apply_check(patch, cwd=ROOT):
    return subprocess.run(["git", "apply", "--check", str(patch)], cwd=cwd, capture_output=True, text=True, timeout=60)


def test_every_fault_names_a_patch_that_exists():
    named = [ROOT / fault["patch"] for fault in CONFIG.get("fault", [])]
    assert named, "signoff/grims12t.toml has no [[fault]]"
    for path in named:
        assert path.is_file(), f"{path.relative_to(ROOT)} is missing"


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_patch_says_it_is_a_deliberate_bug(patch):
    assert patch.read_text().startswith("deliberate test bug"), f"{patch.name} does not open with 'deliberate test bug'"


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_patch_applies_without_fuzz(patch):
    print(f"[check] git apply --check {patch.name}")
    run = git_apply_check(patch)
    assert run.returncode == 0, run.stderr


def test_a_stale_patch_is_refused(tmp_path):
    stale = tmp_path / "stale.patch"
    stale.write_text("deliberate test bug: context that the tree no longer holds\n\n"
                     "--- a/cells/grims12t_inv_1/cell.toml\n+++ b/cells/grims12t_inv_1/cell.toml\n"
                     "@@ -1,2 +1,2 @@\n-no such line\n+another line\n no such context\n")
    assert git_apply_check(stale).returncode != 0
