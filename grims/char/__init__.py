"""grims.char: the characteriser. Tables for Liberty from ngspice runs on the extracted cells.

Modules:
    cells     supplies, netlists and ports of a cell (its definition: grims.celldef)
    corners   the corners, read from signoff/grims12t.limits.toml
    spice     one ngspice run in its own folder, one thread
    waveform  the input edge, taken from a cascade of grims12t_inv_1
    deck      one cell's circuit: 49 copies per arc, leakage copies, measures
    flop      a flip-flop: one instance, one trial after another (clock-to-Q, leakage, searches)
    bisect    the search for a setup, hold or pulse width: 12 steps, its verdicts replayed
    measure   ngspice log parsing; every failure raises MeasureError
    session   one ngspice process per corner, every cell of that corner
    results   results.json: schema, writing, validation
    run       the command: python3 -m grims.char.run --corner NAME
"""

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
