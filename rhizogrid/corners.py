"""Process corners and their temperatures.

tt at 27 C, ss at 125 C and ff at -40 C are the specification's corners (its corner table: 1.8 V, slow
hot, fast cold); sf and fs, the skewed corners, are taken at 27 C. Each name is also a `.lib` section of
the kit's combined model library, which is checked when a corner is asked for.
"""
from rhizogrid import kit

TEMP_C = {"tt": 27.0, "ss": 125.0, "ff": -40.0, "sf": 27.0, "fs": 27.0}

# V_DD of every corner of the specification
VDD_V = 1.8


class CornerError(Exception):
    pass


def parse(text):
    """'tt,ss,ff' -> ['tt', 'ss', 'ff']; CornerError for an unknown, repeated or empty name."""
    names = [n.strip() for n in text.split(",")]
    if not text.strip() or any(not n for n in names):
        raise CornerError(f"--corners {text!r} is not a comma-separated list of corners")
    for n in names:
        if n not in TEMP_C:
            raise CornerError(f"unknown corner {n!r}; corners: {', '.join(TEMP_C)}")
    if len(set(names)) != len(names):
        raise CornerError(f"--corners {text!r} names a corner twice")
    sections = kit.corner_sections()
    for n in names:
        if n not in sections:
            raise CornerError(f"corner {n!r} has no .lib section in {kit.model_library()}")
    return names
