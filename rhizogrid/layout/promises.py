"""Promise files (NAME.json): the dummies and rings a primitive's layout holds, and a block's instances.

A primitive's file names its cell, parameters, ports in subcircuit order and its promises, and a
block's file names its ports and its own rings and places primitives, with a block net for every port
of each. A file that is garbled, incomplete, names a net that is not a port or holds an unknown key is
refused here, on write and on read, so that the promises rule (rhizogrid.checks) can rely on every
promise it reads.
"""
import json
import math
from pathlib import Path

PRIMS = ("diffpair", "mirror", "row", "capmim", "resarray", "guardring")
DUMMY_KINDS = ("mos", "poly", "mim")
RING_KINDS = ("ntap", "ptap")


class PromiseError(ValueError):
    pass


def _is_number(v):
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def _fields(obj, spec, where):
    """Check obj is a dict with exactly the keys of spec, each passing its test."""
    if not isinstance(obj, dict):
        raise PromiseError(f"{where}: expected an object, found {type(obj).__name__}")
    missing = [key for key in spec if key not in obj]
    if missing:
        raise PromiseError(f"{where}: missing key {', '.join(missing)}")
    # unknown keys refused, to catch misspellings
    extra = sorted(set(obj) - set(spec))
    if extra:
        raise PromiseError(f"{where}: unknown key {', '.join(extra)}")
    for key, (test, what) in spec.items():
        if not test(obj[key]):
            raise PromiseError(f"{where}.{key}: expected {what}, found {obj[key]!r}")


PORTS = (lambda v: isinstance(v, list) and v and all(isinstance(p, str) and p for p in v)
         and len(set(v)) == len(v), "a list of distinct port names")

# Boxes: a MOS dummy's gates over the diffusion, a poly dummy's body, a MiM dummy's capm, a ring's
# outer tap edge.
BOX = (lambda v: isinstance(v, list) and len(v) == 4 and all(map(_is_number, v)) and v[0] < v[2]
       and v[1] < v[3], "[x0, y0, x1, y1] with x0 < x1, y0 < y1")


def check(data, where="promise file"):
    """Raise PromiseError unless data is a primitive's file; return data."""
    _fields(data, {
        "cell": (lambda v: isinstance(v, str) and v != "", "a cell name"),
        "prim": (lambda v: v in PRIMS, f"one of {', '.join(PRIMS)}"),
        "params": (lambda v: isinstance(v, dict), "an object"),
        "ports": PORTS,
        "promises": (lambda v: isinstance(v, dict), "an object"),
    }, where)
    _promised(data["promises"], data["ports"], where)
    return data


def _promised(promised, ports, where):
    """The dummies and rings of a file whose ports are given."""
    is_port = (lambda v: v in ports, f"a port ({', '.join(ports)})")
    _fields(promised, {"dummies": (lambda v: isinstance(v, list), "a list"),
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
    # mos dummies carry a count
    for i, dummy in enumerate(promised["dummies"]):
        at = f"{where}: dummies[{i}]"
        if isinstance(dummy, dict) and dummy.get("kind") not in DUMMY_KINDS:
            raise PromiseError(f"{at}.kind: expected {kind[1]}, found {dummy.get('kind')!r}")
        _fields(dummy, fields["mos" if isinstance(dummy, dict) and dummy["kind"] == "mos" else "boxed"], at)
    for i, ring in enumerate(promised["rings"]):
        _fields(ring, {
            "kind": (lambda v: v in RING_KINDS, f"one of {', '.join(RING_KINDS)}"),
            "net": is_port,
            "box_um": BOX,
        }, f"{where}: rings[{i}]")


def check_block(data, where="block file"):
    """Raise PromiseError unless data is a block's file; return data."""
    _fields(data, {"cell": (lambda v: isinstance(v, str) and v != "", "a cell name"),
                   "ports": PORTS,
                   "instances": (lambda v: isinstance(v, list) and v != [], "a list of instances"),
                   "promises": (lambda v: isinstance(v, dict), "an object")},
            where)
    # the block's own rings and dummies
    _promised(data["promises"], data["ports"], where)
    # Promise paths are relative to the block's file. The transform is GDS's: mirror about x, then
    # rotate, then move.
    names = set()
    for i, instance in enumerate(data["instances"]):
        at = f"{where}: instances[{i}]"
        _fields(instance, {
            "name": (lambda v: isinstance(v, str) and v != "", "an instance name"),
            "cell": (lambda v: isinstance(v, str) and v != "", "a cell name"),
            "promises": (lambda v: isinstance(v, str) and v != "", "a promise file's path"),
            "x_um": (_is_number, "a number"), "y_um": (_is_number, "a number"),
            "rot": (lambda v: v in (0, 90, 180, 270) and not isinstance(v, bool), "0, 90, 180 or 270"),
            "mirror": (lambda v: isinstance(v, bool), "true or false"),
            "nets": (lambda v: isinstance(v, dict) and all(isinstance(k, str) and isinstance(n, str)
                                                           and n for k, n in v.items()),
                     "an object of port: net"),
        }, at)
        if instance["name"] in names:
            raise PromiseError(f"{at}.name: {instance['name']!r} is named twice")
        names.add(instance["name"])
    return data


def write(path, data):
    """A primitive's or a block's file, checked first; a block's has instances."""
    path = Path(path)
    (check_block if "instances" in data else check)(data, str(path))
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
    """A primitive's or a block's file, checked; a block's has instances."""
    data = _load(path)
    if isinstance(data, dict) and "instances" in data:
        return check_block(data, str(path))
    return check(data, str(path))
