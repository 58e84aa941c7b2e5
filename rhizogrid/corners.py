"""Process corners and their temperatures.

tt at 27 C, ss at 125 C and ff at -40 C are the specification's corners (its corner table: 1.8 V, slow
hot, fast cold); sf and fs, the skewed corners, are taken at 27 C. Each name is also a `.lib` section of
the kit's combined model library, which is checked when a corner is asked for.
"""
from rhizogrid import kit

TEMP_C = {"tt": 27.0, "ss": 125.0, "ff": -40.0, "sf": 27.0, "fs": 27.0}

# resistor and capacitor corner that the specification takes with each process corner (its corner
# table: the slow corner with high resistance and capacitance, the fast one with low); the skewed
# corners keep the nominal passives, as the kit's own sf and fs sections do
PASSIVES = {"tt": "nom", "ss": "high", "ff": "low", "sf": "nom", "fs": "nom"}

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


def header(name):
    """Deck lines that load the kit's models at the corner and its temperature.

    The kit's `.lib NAME` section is copied with its nominal resistor and capacitor files swapped
    for the corner's (PASSIVES), its include paths made absolute; tt loads the section as it is.
    """
    lib = kit.model_library()
    lines = [f"* corner {name}: process {name}, res and cap {PASSIVES[name]}, {TEMP_C[name]:g} C"]
    section = kit.section_text(name)
    passive = PASSIVES[name]
    if passive != "nom":
        for nominal, corner in (("parameters_res_nom", f"parameters_res_{passive}"),
                                ("parameters_cap_nom", f"parameters_cap_{passive}"),
                                ("res_typical__cap_typical", f"res_{passive}__cap_{passive}")):
            if nominal not in section:
                raise CornerError(f"section {name} of {lib} names no {nominal} to swap for "
                                  f"{corner}")
            section = section.replace(nominal, corner)
    for line in section.splitlines():
        s = line.strip()
        if s.lower().startswith(".include"):
            rel = s.split(None, 1)[1].strip().strip('"')
            lines.append(f'.include "{lib.parent / rel}"')
        elif s.lower().startswith(".param"):
            lines.append(s)
    lines.append(f".temp {TEMP_C[name]:g}")
    return lines
