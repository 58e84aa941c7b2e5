"""Values as a designer types them (500k, 5p, 0.9, 5M, 2.5meg).

The suffixes are SPICE's, except that M is mega (5M for 5 MHz) and m is milli. No unit letters may
follow, so 5pF is refused rather than read as 5p and a typo cannot pass as a value.
"""
import math
import re

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0,
         "k": 1e3, "K": 1e3, "M": 1e6, "meg": 1e6, "MEG": 1e6, "G": 1e9}

_VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|MEG|[fpnumkKMG]?)")


class UnitError(ValueError):
    pass


def value(text, what):
    """The number text stands for."""
    match = _VALUE.fullmatch(text.strip())
    if not match:
        raise UnitError(f"{what} {text!r} is not a value (a number with an optional suffix "
                        f"f p n u m k M meg G, such as 500k or 5p)")
    number = float(match.group(1)) * SCALE[match.group(2)]
    if not math.isfinite(number):
        raise UnitError(f"{what} {text!r} is not a finite value")
    return number


def positive(text, what):
    number = value(text, what)
    if number <= 0:
        raise UnitError(f"{what} {text!r} must be positive")
    return number
