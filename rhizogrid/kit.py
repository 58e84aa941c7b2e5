"""sky130A facts, read from the kit under $PDK_ROOT.

No size or corner is written into this module: each is read from the kit's own files, named below,
so that a different kit release changes them here without an edit.
- minimum W and L of a device: the binned .model cards (lmin, wmin, in metres) inside the device's
  .subckt in libs.tech/combined/continuous/models_fet.spice; the minimum over the bins, since a size
  outside every bin has no model;
- corners: the `.lib NAME` sections of libs.tech/combined/sky130.lib.spice.
"""
import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

KIT = "sky130A"

# model file, relative to the kit root: libs.tech/combined/sky130.lib.spice includes it in every
# corner section (.include continuous/models_fet.spice)
MODEL_LIBRARY = Path("libs.tech/combined/sky130.lib.spice")
MODELS_FET = Path("libs.tech/combined/continuous/models_fet.spice")

# devices rhizogrid draws, by the kit's short name; the polarity is checked against the cards' type
DEVICES = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt")
PREFIX = "sky130_fd_pr__"


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str          # kit short name, e.g. pfet_01v8_lvt
    polarity: str      # 'n' or 'p', from the .model cards' type (nmos / pmos)
    model: str         # subcircuit name in the kit, e.g. sky130_fd_pr__pfet_01v8_lvt
    w_min_um: float    # min wmin over the bins, models_fet.spice
    l_min_um: float    # min lmin over the bins, models_fet.spice


def pdk_root():
    """The kit root, $PDK_ROOT/sky130A; KitError when it is not there."""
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


def _kit_file(rel):
    path = pdk_root() / rel
    if not path.is_file():
        raise KitError(f"kit file {path} is missing (PDK_ROOT={os.environ.get('PDK_ROOT')})")
    return path


def model_library():
    return _kit_file(MODEL_LIBRARY)


@lru_cache(maxsize=None)
def _sections(path):
    names = [m.group(1) for m in re.finditer(r"^[ \t]*\.lib[ \t]+(\S+)[ \t]*$", path.read_text(),
                                             re.MULTILINE | re.IGNORECASE)]
    if not names:
        raise KitError(f"{path} has no '.lib NAME' section")
    return tuple(names)


def section_text(name):
    """The lines between `.lib NAME` and `.endl NAME` of the model library."""
    path = model_library()
    m = re.search(rf"^[ \t]*\.lib[ \t]+{re.escape(name)}[ \t]*$(.*?)^[ \t]*\.endl\b", path.read_text(),
                  re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not m:
        raise KitError(f"{path} has no section .lib {name} ... .endl")
    return m.group(1)


def corner_sections():
    """Section names of the model library in file order (tt, sf, ff, ss, fs, ..., mc)."""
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
    """{subckt: [(type, lmin_m, wmin_m), ...]} for every binned .model card inside a .subckt."""
    out, subckt, card = {}, None, None
    for lineno, line in enumerate(path.read_text().splitlines(), 1):
        s = line.strip()
        if m := _SUBCKT.match(s):
            subckt, card = m.group(1), None
            out.setdefault(subckt, [])
        elif _ENDS.match(s):
            subckt, card = None, None
        elif m := _MODEL.match(s):
            card = None
            if subckt is not None:
                card = {"type": m.group(2).lower(), "at": lineno}
                out[subckt].append(card)
        elif card is not None and not s.startswith("+"):
            card = None                 # the card ends at its first line that does not continue it
        if card is not None:
            for key, value in _BIN.findall(s):
                card[key.lower()] = _metres(value, path, lineno)
    return out


def device(name):
    """The Device for a kit short name; KitError for a name rhizogrid does not know."""
    if name not in DEVICES:
        raise KitError(f"unknown device {name!r}; known devices: {', '.join(DEVICES)}")
    path = _kit_file(MODELS_FET)
    model = PREFIX + name
    cards = _bins(path).get(model)
    if not cards:
        raise KitError(f"{path} has no binned .model card inside .subckt {model}")
    for c in cards:
        if "lmin" not in c or "wmin" not in c:
            raise KitError(f"{path}:{c['at']}: .model card in {model} has no lmin or wmin")
    types = {c["type"] for c in cards}
    want = {"n": "nmos", "p": "pmos"}[name[0]]
    if types != {want}:
        raise KitError(f"{path}: {model} has .model cards of type {sorted(types)}, expected {want}")
    # metres (the kit's unit) -> um, rounded to 1 pm to drop the float residue of 1e6 * 3.5e-7
    return Device(name=name, polarity=name[0], model=model,
                  w_min_um=round(min(c["wmin"] for c in cards) * 1e6, 6),
                  l_min_um=round(min(c["lmin"] for c in cards) * 1e6, 6))


# ---- parameters of the kit's cards, read where the kit defines them ----
CONTINUOUS = Path("libs.tech/combined/continuous")
MODELS_GLOBAL = CONTINUOUS / "models_global.spice"

# `.param NAME = {A+corner_factor*B} + process_mc_factor*MC_PR_SWITCH*...`: every corner section of
# the model library sets corner_factor = 1 and the MC switches to 0, so the value is A + B
_CORNER_PARAM = r"^\s*(?:\.param|\+)\s+{name}\s*=\s*\{{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}}"
# `+ NAME = 1.089e-02 ;  comment` in models_global.spice's .param block
_PLAIN_PARAM = r"^\s*\+\s*{name}\s*=\s*([-+0-9.eE]+)\s*(?:;|$)"


def _param(rel, name, pattern):
    return _search(_kit_file(rel), name, pattern)


@lru_cache(maxsize=None)
def _search(path, name, pattern):
    # one read a kit file and parameter: the sizing asks for the same few many times
    m = re.search(pattern.format(name=re.escape(name)), path.read_text(), re.MULTILINE)
    if not m:
        raise KitError(f"{path} has no parameter {name} in the form rhizogrid reads")
    try:
        return sum(float(g) for g in m.groups())
    except ValueError:
        raise KitError(f"{path}: {name} = {m.group(0).strip()!r} is not a number") from None


def corner_param(file_name, name):
    """A corner file's parameter (A + B of {A+corner_factor*B}), e.g.
    corner_param('parameters_res_high.spice', 'sw_sky130_fd_pr__res_xhigh_po_rs') = 2300."""
    return _param(CONTINUOUS / file_name, name, _CORNER_PARAM)


def global_param(name):
    """A value of models_global.spice's .param block, e.g. sw_tox_lv_nom = 4.148e-9 (m)."""
    return _param(MODELS_GLOBAL, name, _PLAIN_PARAM)


def avt_v_um(device_name):
    """Pelgrom V_t coefficient of one device, V um: the kit's matching constant
    sw_mm_vth0_<model> (models_global.spice); the models draw each device's V_t offset with
    sigma = A / sqrt(W L), W and L in um, so two devices differ by A sqrt(2 / (W L))."""
    return global_param(f"sw_mm_vth0_{PREFIX}{device_name}")


# the kit's Magic device generators: `proc sky130::sky130_fd_pr__DEVICE_defaults {} {return {...}}`
MAGIC_TCL = Path("libs.tech/magic/sky130A.tcl")


@lru_cache(maxsize=None)
def _generator_defaults(path, device):
    text = path.read_text()
    m = re.search(r"proc\s+sky130::" + re.escape(PREFIX + device) + r"_defaults\s*\{\s*\}\s*\{\s*"
                  r"return\s*\{(.*?)\}\s*\}", text.replace("\\\n", " "), re.DOTALL)
    if not m:
        raise KitError(f"{path} has no device generator defaults for {device}")
    # a Tcl list of key value pairs; a braced value ({a b c}) is one item
    items = re.findall(r"\{[^{}]*\}|\S+", m.group(1))
    if len(items) % 2:
        raise KitError(f"{path}: the defaults of {device} are not key-value pairs")
    return dict(zip(items[0::2], items[1::2]))


def generator_limit(device, key):
    """A size limit of the kit's device generator, um: e.g. generator_limit('cap_mim_m3_1', 'wmin')
    = 2.0 (sky130A.tcl); the generator draws no device outside its limits."""
    value = _generator_defaults(_kit_file(MAGIC_TCL), device).get(key)
    if value is None:
        raise KitError(f"{MAGIC_TCL}: the generator of {device} gives no {key}")
    try:
        return float(value)
    except ValueError:
        raise KitError(f"{MAGIC_TCL}: {device} {key} = {value!r} is not a number") from None
