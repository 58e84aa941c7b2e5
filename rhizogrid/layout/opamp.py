"""The op-amp's device groups, read from the netlist that `size` writes, and the rows that draw them.

Each group is one primitive: the input pair, the NMOS mirror, M6, the bias column (M8, M5 and M7 on
one gate) and the C_c array. The sizing asks here how each group is drawn, so that it can write every
finger's junction areas as the row draws them, and `rhizogrid groups` reads the written netlist back
and draws each group with the subcircuit of its own devices, which LVS then holds the layout to.
"""
import re
from dataclasses import dataclass
from pathlib import Path

from . import netlist
from .prims import capmim, centroid, diffpair, mirror, row
from .prims.emit import header, write
from .prims.pattern import mirror_pattern
from .tech.sky130a import rules as R

KIT_PREFIX = "sky130_fd_pr__"
MIM_MODEL = KIT_PREFIX + "cap_mim_m3_1"
UNIT_FINGERS = 2          # fingers a unit in the pair, the mirror and the bias column
ROW_DUMMIES = 2           # dummy fingers at each end of every MOS row
MIM_DUMMIES = 1           # rings of dummy units around C_c


class GroupError(ValueError):
    pass


@dataclass(frozen=True)
class Role:
    """A group: its cell, primitive, devices in unit-letter order and each terminal's port."""
    cell: str
    prim: str
    devices: tuple
    ports: tuple
    terminals: dict           # device -> ports of d g s b, or of the top and bottom plate


ROLES = {
    "pair": Role("ota_pair", "diffpair", ("M1", "M2"), ("da", "db", "ga", "gb", "s", "b"),
                 {"M1": ("da", "ga", "s", "b"), "M2": ("db", "gb", "s", "b")}),
    "mirror": Role("ota_mirror", "mirror", ("M3", "M4"), ("din", "dout", "s", "b"),
                   {"M3": ("din", "din", "s", "b"), "M4": ("dout", "din", "s", "b")}),
    "m6": Role("ota_m6", "row", ("M6",), ("d", "g", "s", "b"), {"M6": ("d", "g", "s", "b")}),
    "bias": Role("ota_bias", "mirror", ("M8", "M5", "M7"), ("din", "dout1", "dout2", "s", "b"),
                 {"M8": ("din", "din", "s", "b"), "M5": ("dout1", "din", "s", "b"),
                  "M7": ("dout2", "din", "s", "b")}),
    "cc": Role("ota_cc", "capmim", ("Cc",), ("top1", "bot1", "tie"), {"Cc": ("top1", "bot1")}),
}
DEVICES = [device for role in ROLES.values() for device in role.devices]


@dataclass
class Device:
    name: str
    model: str
    nets: tuple
    w_um: float
    l_um: float
    fingers: int
    lines: list               # the netlist's own lines, in finger order


# ---------------------------------------------------------------- reading the netlist

_LINE = re.compile(r"^X(?P<name>[A-Za-z]\w*?)_(?P<index>\d+)\s+(?P<rest>.+)$")
_PARAM = re.compile(r"^(?P<key>[A-Za-z]+)=(?P<value>[-+0-9.eE]+)$")


def _number(text, where):
    try:
        return float(text)
    except ValueError:
        raise GroupError(f"{where}: {text!r} is not a number") from None


def _finger(line, where):
    """(device, index, model, nets, params) of one finger's line."""
    match = _LINE.match(line)
    if not match:
        raise GroupError(f"{where}: cannot read {line!r} as one finger (XNAME_K nets model W= L=)")
    words = match["rest"].split()
    models = [i for i, word in enumerate(words) if word.startswith(KIT_PREFIX)]
    if len(models) != 1:
        raise GroupError(f"{where}: {line!r} names no kit model, or more than one")
    at = models[0]
    params = {}
    for word in words[at + 1:]:
        pair = _PARAM.match(word)
        if not pair:
            raise GroupError(f"{where}: cannot read {word!r} as KEY=NUMBER")
        params[pair["key"].lower()] = _number(pair["value"], where)
    for key in ("w", "l"):
        if key not in params:
            raise GroupError(f"{where}: {line!r} gives no {key.upper()}")
    if params.get("nf", 1) != 1 or "m" in params:
        raise GroupError(f"{where}: {line!r} is not one finger (nf=1 and no m)")
    return match["name"], int(match["index"]), words[at], tuple(words[:at]), params


def read(path):
    """{device: Device} of the op-amp's subcircuit in a netlist that `size` wrote."""
    path = Path(path)
    _, body = netlist.subcircuit(path, GroupError, "the op-amp")
    fingers = {}
    for line, where in body:
        name, index, model, nets, params = _finger(line, where)
        if name not in DEVICES:
            known = "; ".join(f"{group} {' '.join(role.devices)}" for group, role in ROLES.items())
            raise GroupError(f"{where}: {name} fits no group of the op-amp ({known})")
        fingers.setdefault(name, []).append((index, model, nets, params, line, where))
    missing = [name for name in DEVICES if name not in fingers]
    if missing:
        raise GroupError(f"{path}: the op-amp has no {', '.join(missing)}")
    return {name: _device(name, fingers[name]) for name in DEVICES}


def _device(name, lines):
    indices = sorted(index for index, *_ in lines)
    if indices != list(range(len(lines))):
        raise GroupError(f"{lines[0][5]}: {name}'s fingers are numbered {indices}, "
                         f"not 0 to {len(lines) - 1}")
    lines = sorted(lines)
    _, model, nets, params, _, _ = lines[0]
    for _, other_model, other_nets, other, _, where in lines[1:]:
        if (other_model, other_nets, other["w"], other["l"]) != (model, nets, params["w"], params["l"]):
            raise GroupError(f"{where}: a finger of {name} differs from its first in model, nets, W or L")
    size = 2 if model == MIM_MODEL else 4
    if len(nets) != size:
        raise GroupError(f"{lines[0][5]}: {name} has {len(nets)} nets where {model} has {size}")
    return Device(name=name, model=model, nets=nets, w_um=params["w"], l_um=params["l"],
                  fingers=len(lines), lines=[line for *_, line, _ in lines])


# ---------------------------------------------------------------- groups

def _same(devices, names, what, key):
    values = {name: key(devices[name]) for name in names}
    if len(set(values.values())) != 1:
        raise GroupError(f"{' and '.join(names)} differ in {what} ("
                         + ", ".join(f"{name} {value}" for name, value in values.items())
                         + f"); one row needs one {what}")


def _joined(devices, checks):
    """Each (device, terminal, device, terminal) on one net, as the group's ports assume."""
    index = {"d": 0, "g": 1, "s": 2, "b": 3}
    for a, ta, b, tb in checks:
        na, nb = devices[a].nets[index[ta]], devices[b].nets[index[tb]]
        if na != nb:
            raise GroupError(f"{a}'s {ta} is on {na} and {b}'s {tb} on {nb}; the group joins them")


def _units(device, group):
    if device.fingers % UNIT_FINGERS:
        raise GroupError(f"{device.name} has {device.fingers} fingers, which the {group} row cannot "
                         f"draw in units of {UNIT_FINGERS}")
    return device.fingers // UNIT_FINGERS


def check_nets(group, devices):
    """Refuse a group whose devices do not share the nets that its ports join."""
    role = ROLES[group]
    if group == "pair":
        _joined(devices, [("M1", "s", "M2", "s"), ("M1", "b", "M2", "b")])
    elif group in ("mirror", "bias"):
        diode, *outputs = role.devices
        _joined(devices, [(diode, "g", diode, "d")]
                + [(diode, terminal, name, terminal) for name in outputs for terminal in "gsb"])


def params(group, devices):
    """The primitive's parameters that draw a group of the read devices."""
    role = ROLES[group]
    first = devices[role.devices[0]]
    base = {"device": first.model[len(KIT_PREFIX):], "w": first.w_um, "l": first.l_um,
            "nf": UNIT_FINGERS, "dummies": ROW_DUMMIES, "name": role.cell}
    if role.prim != "capmim":
        try:
            row.check_device(base["device"], R.snap(first.l_um * 1000))
        except ValueError as exc:
            raise GroupError(f"{role.cell}: {exc}") from None
    if group == "pair":
        _same(devices, role.devices, "size", lambda d: (d.model, d.w_um, d.l_um, d.fingers))
        units = _units(first, group)
        if units % 2:
            raise GroupError(f"M1 has {units} units of {UNIT_FINGERS} fingers a side; a common-centroid "
                             "pair of ABBA needs an even count")
        # ends on B, so both gate strips span the same units
        block = "ABBABAAB" if units % 4 == 0 else "ABBA"
        return dict(base, pattern=block * (2 * units // len(block)))
    if group in ("mirror", "bias"):
        _same(devices, role.devices, "model, finger width and length", lambda d: (d.model, d.w_um, d.l_um))
        ratio = [_units(devices[name], group) for name in role.devices]
        pattern = mirror_pattern(ratio)
        drawn = [pattern.count(chr(ord("A") + i)) for i in range(len(ratio))]
        if drawn != ratio:
            raise GroupError(f"{' '.join(role.devices)} at {':'.join(map(str, ratio))} units: a palindrome "
                             "takes at most one odd count, and doubling it would draw more fingers "
                             "than the netlist has")
        return dict(base, ratio=ratio, pattern=pattern)
    if group == "m6":
        if first.fingers % 2:
            raise GroupError(f"M6 has {first.fingers} fingers; a row of one device needs an even count")
        return dict(base, nf=first.fingers)
    # C_c, square units in one group
    if first.w_um != first.l_um:
        raise GroupError(f"C_c's units are {first.w_um:g} x {first.l_um:g} um; the array draws square ones")
    counts = [first.fingers]
    return {"w": first.w_um, "l": first.l_um, "groups": counts, "pattern": "/".join(centroid.grid(counts)),
            "dummies": MIM_DUMMIES, "name": role.cell}


def subcircuit(group, devices, command):
    """The group's own devices from the netlist, each terminal on the group's port."""
    role = ROLES[group]
    lines = header(role.cell, role.ports, command)
    for name in role.devices:
        device = devices[name]
        for line in device.lines:
            words = line.split()
            count = len(device.nets)
            lines.append(" ".join([words[0], *role.terminals[name], *words[1 + count:]]))
    return "\n".join(lines + [".ends", ""])


# ---------------------------------------------------------------- the rows' junctions

def row_spec(group, group_params):
    """The RowSpec that draws a MOS group."""
    return {"diffpair": diffpair, "mirror": mirror, "row": row}[ROLES[group].prim].spec(group_params)


def junctions(sizes, cc_units, mim_unit_um):
    """{device: [(ad, as, pd, ps) a finger]} of the op-amp as `size` gives it, for its netlist."""
    devices = {name: Device(name=name, model=KIT_PREFIX + size["device"], nets=(), w_um=size["w_finger_um"],
                            l_um=size["l_um"], fingers=size["m"], lines=[])
               for name, size in sizes.items()}
    devices["Cc"] = Device(name="Cc", model=MIM_MODEL, nets=(), w_um=mim_unit_um, l_um=mim_unit_um,
                           fingers=cc_units, lines=[])
    out = {}
    for group, role in ROLES.items():
        if role.prim == "capmim":
            continue
        spec = row_spec(group, params(group, devices))
        for letter, values in row.diffusions(spec).items():
            out[role.devices[ord(letter) - ord("A")]] = values
    return out


# ---------------------------------------------------------------- drawing

def prepare(devices, command, only=None):
    """(group, parameters, subcircuit) of each group to draw, every check made before any file."""
    chosen = [only] if only else list(ROLES)
    out = []
    for group in chosen:
        if group not in ROLES:
            raise GroupError(f"unknown group {group!r}; the op-amp's groups are {', '.join(ROLES)}")
        check_nets(group, devices)
        out.append((group, params(group, devices), subcircuit(group, devices, command)))
    return out


def draw(group, group_params, netlist, out_dir):
    """Draw one group and write its GDS, its subcircuit from the netlist and its promises."""
    role = ROLES[group]
    if role.prim == "capmim":
        array = capmim.spec(group_params)
        design, _, promised = capmim.build(array)
        ports = array.ports()
    else:
        spec = row_spec(group, group_params)
        design, _, promised = row.build(spec)
        ports = spec.ports
    if list(ports) != list(role.ports):
        raise GroupError(f"{role.cell}: the {role.prim} draws ports {' '.join(ports)}, and the group's "
                         f"subcircuit has {' '.join(role.ports)}")
    return write(design, role.cell, role.prim, group_params, ports, netlist, promised, out_dir)
