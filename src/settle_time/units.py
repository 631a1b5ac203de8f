"""Quantities written as in SPICE: a number, a scale factor and the unit (5ns, 1.759n, 39.83ps, 10fF)."""
from __future__ import annotations

import math
import re

# longest first, so that meg is not read as m
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18, "": 1.0}

_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa]?)([a-z]*)")


class UnitError(ValueError):
    pass


def parse(text: str, unit: str, name: str = "value") -> float:
    """The quantity in SI units. unit is the one letter that may follow the scale ('s', 'f');
    anything else after the number, or no number at all, raises naming the input."""
    s = str(text).strip().lower()
    m = _NUMBER.fullmatch(s)
    if not m or m.group(3) not in ("", unit):
        raise UnitError(f"{name}: cannot read {text!r} as a quantity in {unit}")
    value = float(m.group(1)) * SCALE[m.group(2)]
    if not math.isfinite(value):
        raise UnitError(f"{name}: {text!r} is not a finite number")
    return value
