"""Constraint search by bisection."""

import dataclasses
import math

STEPS = 12
SIGNS = {"setup": -1, "hold": 1, "high": 1, "low": -1}


class SearchError(ValueError):
    """A search that never failed or always failed inside its window, or whose steps do not add up."""


@dataclasses.dataclass(frozen=True)
class Found:
    value: float  # the passing end of the last bracket
    lo: float  # the failing end
    passes: tuple  # each step's verdict

    @property
    def resolution(self):
        return abs(self.value - self.lo)


def edge_time(kind, anchor, value):
    """The searched edge's 50 % crossing (s), for a value of this kind of search."""
    return anchor + SIGNS[kind] * value


def steps(fail_end, pass_end, passes):
    """The middle (s) tried at each step, given the verdicts of the steps before it: len(passes) + 1
    middles, the last one the next step's."""
    lo, hi, tried = fail_end, pass_end, []
    for passed in [*passes, None]:
        middle = (lo + hi) / 2
        tried.append(middle)
        if passed is not None:
            lo, hi = (lo, middle) if passed else (middle, hi)
    return tried


def conclude(name, fail_end, pass_end, passes):
    """The Found of a search with these verdicts; SearchError if it never failed or always failed."""
    if len(passes) != STEPS:
        raise SearchError(f"{name}: {len(passes)} steps, not {STEPS}")
    window = f"{fail_end * 1e9:.4g} ns (fails) to {pass_end * 1e9:.4g} ns (passes)"
    if all(passes):
        raise SearchError(f"{name}: never fails inside its window, {window}")
    if not any(passes):
        raise SearchError(f"{name}: always fails inside its window, {window}")
    lo, hi = fail_end, pass_end
    for passed in passes:
        middle = (lo + hi) / 2
        lo, hi = (lo, middle) if passed else (middle, hi)
    return Found(hi, lo, tuple(passes))


def search(passes_at, fail_end, pass_end, name="search"):
    """Bisect with a Python verdict function passes_at(value) -> bool."""
    passes = []
    for _ in range(STEPS):
        passes.append(bool(passes_at(steps(fail_end, pass_end, passes)[-1])))
    return conclude(name, fail_end, pass_end, passes)


def replay(name, fail_end, pass_end, logged):
    """The Found of a search that ngspice ran, from its logged (middle, verdict) pairs: each middle must
    be the one this rule tries after the verdicts before it (ngspice echoes 6 digits)."""
    passes = [bool(passed) for _, passed in logged]
    for at, ((middle, _), expected) in enumerate(zip(logged, steps(fail_end, pass_end, passes))):
        if not math.isclose(middle, expected, rel_tol=2e-5, abs_tol=abs(pass_end - fail_end) * 1e-7):
            raise SearchError(f"{name}: step {at + 1} tried {middle:.6g} s, the rule says {expected:.6g} s")
    return conclude(name, fail_end, pass_end, passes)
