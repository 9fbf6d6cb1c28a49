"""Strict reading of ngspice logs."""

import math
import re

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
_FAILED = [re.compile(r"^\s*error:\s*measure\s+(\S+)", re.I),
           re.compile(r"^\s*\.meas(?:ure)?\s+\w+\s+(\S+).*\bfailed!?\s*$", re.I),
           re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*failed\b", re.I)]
_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(.*)$")
_FIELD = re.compile(r"(\w+)=\s*(\S+)")


class MeasureError(ValueError):
    """A measure that failed, is missing, twice, garbled or not finite."""


def number(text, name):
    """The float of text, which must be a plain number and finite."""
    if not NUMBER.fullmatch(text):
        raise MeasureError(f"measure {name}: {text!r} is no number")
    value = float(text)
    if not math.isfinite(value):
        raise MeasureError(f"measure {name}: {text!r} is not finite")
    return value


class Log:
    """The measures of one ngspice log, looked up by name (any case)."""

    def __init__(self, text, where="ngspice log"):
        self.where = where
        self.failed = set()
        self.lines = {}  # name: [(value text, {field: text})]
        for line in text.splitlines():
            if found := next((match for pattern in _FAILED if (match := pattern.match(line))), None):
                self.failed.add(found[1].lower())
                continue
            if match := _VALUE.match(line):
                fields = dict((key.lower(), value) for key, value in _FIELD.findall(match[3]))
                self.lines.setdefault(match[1].lower(), []).append((match[2], fields))

    def _line(self, name):
        key = name.lower()
        if key in self.failed:
            raise MeasureError(f"measure {name} failed in {self.where}")
        lines = self.lines.get(key, [])
        if not lines:
            raise MeasureError(f"measure {name} is missing from {self.where}")
        if len(lines) > 1:
            raise MeasureError(f"measure {name} appears {len(lines)} times in {self.where}")
        return lines[0]

    def value(self, name):
        return number(self._line(name)[0], name)

    def field(self, name, field):
        """A field of the measure's line, e.g. targ or trig of TRIG/TARG, from or to of AVG."""
        fields = self._line(name)[1]
        if field not in fields:
            raise MeasureError(f"measure {name} has no {field}= in {self.where}")
        return number(fields[field], f"{name} ({field})")


def within(name, time, start, end):
    """time, if start <= time <= end; a crossing outside its window is an error, never a value."""
    if not start <= time <= end:
        raise MeasureError(f"measure {name}: crossing at {time:.6g} s is outside its window "
                           f"{start:.6g} s to {end:.6g} s")
    return time


def latest(*times):
    """The last of some crossing times, in whatever order they come (a falling edge crosses 80 % first)."""
    if not times or not all(math.isfinite(time) for time in times):
        raise MeasureError(f"no latest of {times}")
    return max(times)


def earliest(*times):
    if not times or not all(math.isfinite(time) for time in times):
        raise MeasureError(f"no earliest of {times}")
    return min(times)


def worst(*values):
    """The larger of values such as a rise and a fall capacitance, whichever order."""
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError(f"no worst of {values}")
    return max(values)


def signed_slew(name, value, rising):
    """|value| of a TRIG at the lower and TARG at the upper threshold: positive on a rising edge and
    negative on a falling one. The other sign means the edge went the wrong way."""
    if value == 0 or (value > 0) != rising:
        raise MeasureError(f"measure {name}: {value:.6g} s is the slew of a {'falling' if rising else 'rising'} edge, "
                           f"and a {'rising' if rising else 'falling'} one was expected")
    return abs(value)
