"""sky130A facts, read from the kit under $PDK_ROOT.

No size or corner is written into this module, so a new kit release changes them without an edit.
The minimum W and L of a device are the least wmin and lmin over the binned .model cards of its
.subckt in models_fet.spice, since a size outside every bin has no model. The corners are the
`.lib` sections of sky130.lib.spice.
"""
import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

KIT = "sky130A"

# model files, from the kit root
MODEL_LIBRARY = Path("libs.tech/combined/sky130.lib.spice")
MODELS_FET = Path("libs.tech/combined/continuous/models_fet.spice")

# devices drawn, by kit short name
DEVICES = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt")
PREFIX = "sky130_fd_pr__"


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str          # kit short name, e.g. pfet_01v8_lvt
    polarity: str      # 'n' or 'p'
    model: str         # subcircuit name in the kit, e.g. sky130_fd_pr__pfet_01v8_lvt
    w_min_um: float    # least wmin over the bins
    l_min_um: float    # least lmin over the bins


def pdk_root():
    """The kit root, $PDK_ROOT/sky130A."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; point it at the folder that holds sky130A")
    pdk = os.environ.get("PDK")
    if pdk and pdk != KIT:
        raise KitError(f"PDK is {pdk!r}; rhizogrid is written for {KIT} only")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"PDK_ROOT={root} holds no {KIT} folder ({path} does not exist)")
    return path


def _kit_file(relative):
    path = pdk_root() / relative
    if not path.is_file():
        raise KitError(f"kit file {path} is missing (PDK_ROOT={os.environ.get('PDK_ROOT')})")
    return path


def model_library():
    return _kit_file(MODEL_LIBRARY)


@lru_cache(maxsize=None)
def _sections(path):
    names = [match.group(1) for match in re.finditer(r"^[ \t]*\.lib[ \t]+(\S+)[ \t]*$",
                                                     path.read_text(), re.MULTILINE | re.IGNORECASE)]
    if not names:
        raise KitError(f"{path} has no '.lib NAME' section")
    return tuple(names)


def section_text(name):
    """The lines between `.lib NAME` and `.endl NAME` of the model library."""
    path = model_library()
    match = re.search(rf"^[ \t]*\.lib[ \t]+{re.escape(name)}[ \t]*$(.*?)^[ \t]*\.endl\b",
                      path.read_text(), re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not match:
        raise KitError(f"{path} has no section .lib {name} ... .endl")
    return match.group(1)


def corner_sections():
    """Section names of the model library, in file order."""
    return list(_sections(model_library()))


_SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
_ENDS = re.compile(r"^\.ends\b", re.IGNORECASE)
_MODEL = re.compile(r"^\.model\s+(\S+)\s+(nmos|pmos)\b", re.IGNORECASE)
_BIN = re.compile(r"\b(lmin|wmin)\s*=\s*(\S+)", re.IGNORECASE)


def _metres(value, path, lineno):
    try:
        return float(value)
    except ValueError:
        raise KitError(f"{path}:{lineno}: cannot read {value!r} as a size in metres") from None


@lru_cache(maxsize=None)
def _bins(path):
    """The binned .model cards of each .subckt: type, line, and lmin and wmin in metres."""
    bins, subckt, card = {}, None, None
    for lineno, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if match := _SUBCKT.match(text):
            subckt, card = match.group(1), None
            bins.setdefault(subckt, [])
        elif _ENDS.match(text):
            subckt, card = None, None
        elif match := _MODEL.match(text):
            card = None
            if subckt is not None:
                card = {"type": match.group(2).lower(), "at": lineno}
                bins[subckt].append(card)
        elif card is not None and not text.startswith("+"):
            card = None                 # end of the card
        if card is not None:
            for key, value in _BIN.findall(text):
                card[key.lower()] = _metres(value, path, lineno)
    return bins


def device(name):
    """The Device of a kit short name."""
    if name not in DEVICES:
        raise KitError(f"unknown device {name!r}; known devices: {', '.join(DEVICES)}")
    path = _kit_file(MODELS_FET)
    model = PREFIX + name
    cards = _bins(path).get(model)
    if not cards:
        raise KitError(f"{path} has no binned .model card inside .subckt {model}")
    for card in cards:
        if "lmin" not in card or "wmin" not in card:
            raise KitError(f"{path}:{card['at']}: .model card in {model} has no lmin or wmin")
    types = {card["type"] for card in cards}
    expected = {"n": "nmos", "p": "pmos"}[name[0]]
    if types != {expected}:
        raise KitError(f"{path}: {model} has .model cards of type {sorted(types)}, expected {expected}")
    # Metres to um, rounded to 1 pm to drop the float residue of 1e6 * 3.5e-7.
    return Device(name=name, polarity=name[0], model=model,
                  w_min_um=round(min(card["wmin"] for card in cards) * 1e6, 6),
                  l_min_um=round(min(card["lmin"] for card in cards) * 1e6, 6))


# card parameters
CONTINUOUS = Path("libs.tech/combined/continuous")
MODELS_GLOBAL = CONTINUOUS / "models_global.spice"

# `.param NAME = {A+corner_factor*B} + process_mc_factor*MC_PR_SWITCH*...` is read as A + B, because
# every corner section sets corner_factor = 1 and the MC switches to 0.
_CORNER_PARAM = r"^\s*(?:\.param|\+)\s+{name}\s*=\s*\{{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}}"
# `+ NAME = 1.089e-02 ;  comment`
_PLAIN_PARAM = r"^\s*\+\s*{name}\s*=\s*([-+0-9.eE]+)\s*(?:;|$)"


def _param(relative, name, pattern):
    return _search(_kit_file(relative), name, pattern)


@lru_cache(maxsize=None)
def _search(path, name, pattern):
    match = re.search(pattern.format(name=re.escape(name)), path.read_text(), re.MULTILINE)
    if not match:
        raise KitError(f"{path} has no parameter {name} in the form rhizogrid reads")
    try:
        return sum(float(group) for group in match.groups())
    except ValueError:
        raise KitError(f"{path}: {name} = {match.group(0).strip()!r} is not a number") from None


def corner_param(file_name, name):
    """A + B of a corner file's {A+corner_factor*B} parameter."""
    return _param(CONTINUOUS / file_name, name, _CORNER_PARAM)


def global_param(name):
    """A value of models_global.spice's .param block."""
    return _param(MODELS_GLOBAL, name, _PLAIN_PARAM)


def avt_v_um(device_name):
    """Pelgrom coefficient A of a device's V_t, V um: sigma = A / sqrt(W L), W and L in um."""
    return global_param(f"sw_mm_vth0_{PREFIX}{device_name}")


# Magic device generators
MAGIC_TCL = Path("libs.tech/magic/sky130A.tcl")


@lru_cache(maxsize=None)
def _generator_defaults(path, cell):
    text = path.read_text()
    match = re.search(r"proc\s+sky130::" + re.escape(PREFIX + cell) + r"_defaults\s*\{\s*\}\s*\{\s*"
                      r"return\s*\{(.*?)\}\s*\}", text.replace("\\\n", " "), re.DOTALL)
    if not match:
        raise KitError(f"{path} has no device generator defaults for {cell}")
    # A braced Tcl value ({a b c}) is one item of the key-value list.
    items = re.findall(r"\{[^{}]*\}|\S+", match.group(1))
    if len(items) % 2:
        raise KitError(f"{path}: the defaults of {cell} are not key-value pairs")
    return dict(zip(items[0::2], items[1::2]))


def generator_limit(device, key):
    """A size limit of the kit's device generator, um."""
    value = _generator_defaults(_kit_file(MAGIC_TCL), device).get(key)
    if value is None:
        raise KitError(f"{MAGIC_TCL}: the generator of {device} gives no {key}")
    try:
        return float(value)
    except ValueError:
        raise KitError(f"{MAGIC_TCL}: {device} {key} = {value!r} is not a number") from None
