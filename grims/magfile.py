"""Magic .mag comparison."""

from pathlib import Path


def body(text):
    """The lines of a .mag that are not its timestamp; a text that is no .mag is an error."""
    lines = text.splitlines()
    if not lines or lines[0] != "magic" or "<< end >>" not in lines:
        raise ValueError("not a Magic .mag file (no 'magic' header or no '<< end >>')")
    return [line for line in lines if not line.startswith("timestamp ")]


def differences(committed, rebuilt):
    """Lines that differ between two .mag files, timestamps aside: [] when equal."""
    a, b = body(Path(committed).read_text()), body(Path(rebuilt).read_text())
    found = [f"line {n}: {x!r} != {y!r}" for n, (x, y) in enumerate(zip(a, b), 1) if x != y]
    if len(a) != len(b):
        found.append(f"{len(a)} lines against {len(b)}")
    return found
