"""Constraint search on a grid of the window."""

import dataclasses
import math

STEPS = 12
GRID = 2 ** STEPS  # intervals across the window; index 0 is the fail end, GRID the pass end
SIGNS = {"setup": -1, "hold": 1, "high": 1, "low": -1}


class SearchError(ValueError):
    """A search that never failed or always failed inside its window, or whose steps break the rule."""


@dataclasses.dataclass(frozen=True)
class Found:
    value: float  # the passing end of the last bracket
    lo: float  # the failing end
    index: int  # the passing end's grid index
    tried: tuple  # each step's (grid index, verdict)

    @property
    def resolution(self):
        return abs(self.value - self.lo)


@dataclasses.dataclass(frozen=True)
class Guess:
    terms: tuple  # (weight, search name) pairs; the predicted index is the weighted sum of their indices
    first: int  # the first step outward, in grid intervals
    kind: str = ""  # how it was predicted (grims.char.flop.predict)

    def index(self, indices, name="search"):
        missing = [source for _, source in self.terms if source not in indices]
        if missing:
            raise SearchError(f"{name}: no prediction, since {', '.join(missing)} gave no grid index")
        return sum(weight * indices[source] for weight, source in self.terms)


def edge_time(kind, anchor, value):
    """The searched edge's 50 % crossing (s), for a value of this kind of search."""
    return anchor + SIGNS[kind] * value


def point(fail_end, pass_end, index):
    """The value (s) at a grid index, halved down exactly as a plain bisection reaches it, so that
    every float matches a bisection's middle."""
    if not 0 <= index <= GRID:
        raise ValueError(f"grid index {index} is outside 0 to {GRID}")
    lo, hi, low_end, high_end = 0, GRID, fail_end, pass_end
    for _ in range(STEPS):
        middle, value = (lo + hi) // 2, (low_end + high_end) / 2
        if index < middle:
            hi, high_end = middle, value
        else:
            lo, low_end = middle, value
    return low_end if index == lo else high_end


def walk(passes_at, guess=None, first=1):
    """The boundary's grid index (the lowest passing index, GRID if none passes) and the steps tried,
    for a verdict passes_at(index) -> bool. With a guess, probe it, step outward by doubling steps
    until the verdict flips, then bisect the bracket; the window's ends are never probed."""
    lo, hi, tried = 0, GRID, []

    def probe(index):
        passed = bool(passes_at(index))
        tried.append((index, passed))
        return passed

    if guess is not None:
        at, step = min(max(guess, 1), GRID - 1), first
        down = probe(at)
        lo, hi = (lo, at) if down else (at, hi)
        while True:
            at = hi - step if down else lo + step
            if not lo < at < hi:
                break
            passed = probe(at)
            lo, hi = (lo, at) if passed else (at, hi)
            if passed != down:
                break
            step *= 2
    while hi - lo > 1:
        at = (lo + hi) // 2
        lo, hi = (lo, at) if probe(at) else (at, hi)
    return hi, tuple(tried)


def conclude(name, fail_end, pass_end, index, tried=()):
    """The Found of a search that ended at this grid index; SearchError if it never failed or always failed."""
    window = f"{fail_end * 1e9:.4g} ns (fails) to {pass_end * 1e9:.4g} ns (passes)"
    if index <= 1:
        raise SearchError(f"{name}: never fails inside its window, {window}")
    if index >= GRID:
        raise SearchError(f"{name}: always fails inside its window, {window}")
    return Found(point(fail_end, pass_end, index), point(fail_end, pass_end, index - 1), index, tuple(tried))


def search(passes_at, fail_end, pass_end, name="search", guess=None, first=1):
    """Search with a Python verdict function passes_at(value) -> bool."""
    index, tried = walk(lambda at: passes_at(point(fail_end, pass_end, at)), guess, first)
    return conclude(name, fail_end, pass_end, index, tried)


def replay(name, fail_end, pass_end, logged, guess=None, first=1):
    """The grid index and steps of a search that ngspice ran, from its logged (middle, verdict) pairs:
    each middle must be the one the rule tries after the verdicts before it (ngspice echoes 6 digits),
    and the log must end where the rule ends."""
    steps = iter(enumerate(logged, 1))

    def passes_at(index):
        expected = point(fail_end, pass_end, index)
        at, (middle, passed) = next(steps, (len(logged) + 1, (None, None)))
        if middle is None:
            raise SearchError(f"{name}: the log ends after {len(logged)} steps, the rule tries {expected:.6g} s next")
        if not math.isclose(middle, expected, rel_tol=2e-5, abs_tol=abs(pass_end - fail_end) * 1e-7):
            raise SearchError(f"{name}: step {at} tried {middle:.6g} s, the rule says {expected:.6g} s")
        return passed

    index, tried = walk(passes_at, guess, first)
    if len(tried) != len(logged):
        raise SearchError(f"{name}: {len(logged)} steps logged, the rule stops after {len(tried)}")
    return index, tried
