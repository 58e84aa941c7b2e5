"""Promise files (NAME.json): what a primitive says its layout holds.

    {"cell": str, "prim": "diffpair" | "mirror" | "capmim" | "resarray" | "guardring", "params": {...},
     "ports": [str, ...],
     "promises": {"dummies": [{"kind": "mos", "place": str, "box_um": [...], "count": int, "tie": port}
                              | {"kind": "poly" | "mim", "place": str, "box_um": [...], "tie": port}],
                  "rings":   [{"kind": "ntap" | "ptap", "net": port, "box_um": [x0, y0, x1, y1]}]}}

A MOS dummy is a count of fingers, boxed by their gates over the diffusion; a poly dummy is one
resistor segment, boxed by its body; a MiM dummy is one unit, boxed by its capm; a ring is boxed by
its tap's outer edge.

A block's file places primitives and says how each is connected:

    {"cell": str, "instances": [{"name": str, "cell": str, "promises": path, "x_um": num,
                                 "y_um": num, "rot": 0 | 90 | 180 | 270, "mirror": bool,
                                 "nets": {port: block net, ...}}, ...]}

`cell` of an instance is its cell in the block's GDS; `promises` is its primitive's file, relative to
the block's; the transform is GDS's (mirror about x, then rotate, then move); `nets` names a block net
for every port of the primitive.

`ports` is in subcircuit order. So that the promises rule (rhizogrid.checks) can rely on every
promise it reads, a file that is garbled, incomplete or names a net that is not a port is refused
here, on write and on read. An unknown key is refused too, since a misspelt promise would otherwise
never be checked.
"""
import json
import math
from pathlib import Path

PRIMS = ("diffpair", "mirror", "capmim", "resarray", "guardring")
DUMMY_KINDS = ("mos", "poly", "mim")
RING_KINDS = ("ntap", "ptap")


class PromiseError(ValueError):
    pass


def _num(v):
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def _fields(obj, spec, where):
    """Check obj is a dict with exactly the keys of spec, each passing its test."""
    if not isinstance(obj, dict):
        raise PromiseError(f"{where}: expected an object, found {type(obj).__name__}")
    missing = [k for k in spec if k not in obj]
    if missing:
        raise PromiseError(f"{where}: missing key {', '.join(missing)}")
    extra = sorted(set(obj) - set(spec))
    if extra:
        raise PromiseError(f"{where}: unknown key {', '.join(extra)}")
    for key, (test, what) in spec.items():
        if not test(obj[key]):
            raise PromiseError(f"{where}.{key}: expected {what}, found {obj[key]!r}")


BOX = (lambda v: isinstance(v, list) and len(v) == 4 and all(map(_num, v)) and v[0] < v[2]
       and v[1] < v[3], "[x0, y0, x1, y1] with x0 < x1, y0 < y1")


def check(data, where="promise file"):
    """Raise PromiseError unless data follows the schema above; return data."""
    _fields(data, {
        "cell": (lambda v: isinstance(v, str) and v != "", "a cell name"),
        "prim": (lambda v: v in PRIMS, f"one of {', '.join(PRIMS)}"),
        "params": (lambda v: isinstance(v, dict), "an object"),
        "ports": (lambda v: isinstance(v, list) and v and all(isinstance(p, str) and p for p in v)
                  and len(set(v)) == len(v), "a list of distinct port names"),
        "promises": (lambda v: isinstance(v, dict), "an object"),
    }, where)
    ports = data["ports"]
    is_port = (lambda v: v in ports, f"a port ({', '.join(ports)})")
    prom = data["promises"]
    _fields(prom, {"dummies": (lambda v: isinstance(v, list), "a list"),
                   "rings": (lambda v: isinstance(v, list), "a list")}, f"{where}: promises")
    kind = (lambda v: v in DUMMY_KINDS, f"one of {', '.join(DUMMY_KINDS)}")
    place = (lambda v: isinstance(v, str) and v != "", "a place such as 'left end'")
    fields = {
        "mos": {"kind": kind, "place": place, "box_um": BOX,
                "count": (lambda v: isinstance(v, int) and not isinstance(v, bool) and v >= 1,
                          "a positive integer"),
                "tie": is_port},
        "boxed": {"kind": kind, "place": place, "box_um": BOX, "tie": is_port},
    }
    for i, d in enumerate(prom["dummies"]):
        at = f"{where}: dummies[{i}]"
        if isinstance(d, dict) and d.get("kind") not in DUMMY_KINDS:
            raise PromiseError(f"{at}.kind: expected {kind[1]}, found {d.get('kind')!r}")
        _fields(d, fields["mos" if isinstance(d, dict) and d["kind"] == "mos" else "boxed"], at)
    for i, r in enumerate(prom["rings"]):
        _fields(r, {
            "kind": (lambda v: v in RING_KINDS, f"one of {', '.join(RING_KINDS)}"),
            "net": is_port,
            "box_um": BOX,
        }, f"{where}: rings[{i}]")
    return data


def check_block(data, where="block file"):
    """Raise PromiseError unless data is a block's file (above); return data."""
    _fields(data, {"cell": (lambda v: isinstance(v, str) and v != "", "a cell name"),
                   "instances": (lambda v: isinstance(v, list) and v != [], "a list of instances")},
            where)
    names = set()
    for i, inst in enumerate(data["instances"]):
        at = f"{where}: instances[{i}]"
        _fields(inst, {
            "name": (lambda v: isinstance(v, str) and v != "", "an instance name"),
            "cell": (lambda v: isinstance(v, str) and v != "", "a cell name"),
            "promises": (lambda v: isinstance(v, str) and v != "", "a promise file's path"),
            "x_um": (_num, "a number"), "y_um": (_num, "a number"),
            "rot": (lambda v: v in (0, 90, 180, 270) and not isinstance(v, bool), "0, 90, 180 or 270"),
            "mirror": (lambda v: isinstance(v, bool), "true or false"),
            "nets": (lambda v: isinstance(v, dict) and all(isinstance(k, str) and isinstance(n, str)
                                                           and n for k, n in v.items()),
                     "an object of port: net"),
        }, at)
        if inst["name"] in names:
            raise PromiseError(f"{at}.name: {inst['name']!r} is named twice")
        names.add(inst["name"])
    return data


def write(path, data):
    path = Path(path)
    check(data, str(path))
    path.write_text(json.dumps(data, indent=2) + "\n")
    return path


def _load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise PromiseError(f"{path}: cannot read the promise file ({exc.strerror})") from None
    try:
        return json.loads(text)
    except json.JSONDecodeError as exc:
        raise PromiseError(f"{path}: not JSON ({exc})") from None


def read(path):
    """A primitive's file, checked."""
    return check(_load(path), str(path))


def read_any(path):
    """A primitive's or a block's file, checked: a block's has instances."""
    data = _load(path)
    if isinstance(data, dict) and "instances" in data:
        return check_block(data, str(path))
    return check(data, str(path))
