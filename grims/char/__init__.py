"""Grims characteriser."""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "char"
WAVEFORM_JSON = BUILD / "waveform.json"


def shown(path):
    """A path as it may appear in committed files and JSON: relative to the project root."""
    path = Path(path).resolve()
    try:
        return path.relative_to(ROOT).as_posix()
    except ValueError:
        return path.name
