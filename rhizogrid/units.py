"""Values as a designer types them: 500k, 5p, 0.9, 5M, 2.5meg.

The suffixes are SPICE's, with one difference a designer expects on a command line: M is mega
(5M for 5 MHz), m is milli. meg is also mega. No unit letters may follow (5pF is refused, not read
as 5p), so that a typo cannot pass as a value.
"""
import math
import re

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0,
         "k": 1e3, "K": 1e3, "M": 1e6, "meg": 1e6, "MEG": 1e6, "G": 1e9}

_VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|MEG|[fpnumkKMG]?)")


class UnitError(ValueError):
    pass


def value(text, what):
    """The number text stands for; UnitError for anything else."""
    m = _VALUE.fullmatch(text.strip())
    if not m:
        raise UnitError(f"{what} {text!r} is not a value (a number with an optional suffix "
                        f"f p n u m k M meg G, such as 500k or 5p)")
    v = float(m.group(1)) * SCALE[m.group(2)]
    if not math.isfinite(v):
        raise UnitError(f"{what} {text!r} is not a finite value")
    return v


def positive(text, what):
    v = value(text, what)
    if v <= 0:
        raise UnitError(f"{what} {text!r} must be positive")
    return v
