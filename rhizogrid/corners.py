"""Process corners, their temperatures and their passives.

tt is taken at 27 C, ss at 125 C (slow, hot) and ff at -40 C (fast, cold), all at 1.8 V. The skewed
corners sf and fs are taken at 27 C. The sizing also checks three crossings, named by process and
temperature, whose `.lib` section is the process's. Each section is checked when a corner is asked for.
"""
from rhizogrid import kit

TEMP_C = {"tt": 27.0, "ss": 125.0, "ff": -40.0, "sf": 27.0, "fs": 27.0,
          "ss_cold": -40.0, "sf_cold": -40.0, "ff_hot": 125.0}

# res and cap corner of each process corner
# The skewed corners keep the nominal passives, as the kit's own sf and fs sections do.
PASSIVES = {"tt": "nom", "ss": "high", "ff": "low", "sf": "nom", "fs": "nom",
            "ss_cold": "high", "sf_cold": "nom", "ff_hot": "low"}

# supply at every corner, and the lowest
VDD_V = 1.8
VDD_MIN_V = 1.62


def section(name):
    """The kit's `.lib` section of a corner: 'ss' for 'ss_cold'."""
    return name.split("_")[0]


class CornerError(Exception):
    pass


def parse(text):
    """'tt,ss,ff' -> ['tt', 'ss', 'ff']."""
    names = [name.strip() for name in text.split(",")]
    if not text.strip() or any(not name for name in names):
        raise CornerError(f"--corners {text!r} is not a comma-separated list of corners")
    for name in names:
        if name not in TEMP_C:
            raise CornerError(f"unknown corner {name!r}; corners: {', '.join(TEMP_C)}")
    if len(set(names)) != len(names):
        raise CornerError(f"--corners {text!r} names a corner twice")
    sections = kit.corner_sections()
    for name in names:
        if section(name) not in sections:
            raise CornerError(f"corner {name!r} has no .lib section in {kit.model_library()}")
    return names


def header(name):
    """Deck lines that load the kit's models at the corner and its temperature.

    The kit's `.lib NAME` section is copied with its nominal resistor and capacitor files swapped
    for the corner's and its include paths made absolute.
    """
    library = kit.model_library()
    lines = [f"* corner {name}: process {section(name)}, res and cap {PASSIVES[name]}, {TEMP_C[name]:g} C"]
    library_section = kit.section_text(section(name))

    # passives swapped
    passive = PASSIVES[name]
    if passive != "nom":
        for nominal, corner in (("parameters_res_nom", f"parameters_res_{passive}"),
                                ("parameters_cap_nom", f"parameters_cap_{passive}"),
                                ("res_typical__cap_typical", f"res_{passive}__cap_{passive}")):
            if nominal not in library_section:
                raise CornerError(f"section {section(name)} of {library} names no {nominal} to swap "
                                  f"for {corner}")
            library_section = library_section.replace(nominal, corner)

    # includes made absolute
    for line in library_section.splitlines():
        text = line.strip()
        if text.lower().startswith(".include"):
            relative = text.split(None, 1)[1].strip().strip('"')
            lines.append(f'.include "{library.parent / relative}"')
        elif text.lower().startswith(".param"):
            lines.append(text)
    lines.append(f".temp {TEMP_C[name]:g}")
    return lines
