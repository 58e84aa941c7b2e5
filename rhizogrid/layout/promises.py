"""Promise files (NAME.json): what a primitive says its layout holds.

    {"cell": str, "prim": "diffpair" | "mirror" | "capmim" | "resarray", "params": {...},
     "ports": [str, ...],
     "promises": {"dummies": [{"kind": "mos", "place": str, "x_um": num, "count": int, "tie": port}
                              | {"kind": "poly" | "mim", "place": str, "box_um": [...], "tie": port}],
                  "rings":   [{"kind": "ntap" | "ptap", "net": port, "box_um": [x0, y0, x1, y1]}]}}

A MOS dummy is a count of fingers at a place along the row; a poly dummy is one resistor segment,
boxed by its body; a MiM dummy is one unit, boxed by its capm.

`ports` is in subcircuit order. The layout rule that finds each promise in the GDS is not built
yet; so that it can rely on every promise it reads, a file that is garbled, incomplete or names a
net that is not a port is refused here, on write and on read. An unknown key is refused too, since a
misspelt promise would otherwise never be checked.
"""
import json
import math
from pathlib import Path

PRIMS = ("diffpair", "mirror", "capmim", "resarray")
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
        "mos": {"kind": kind, "place": place, "x_um": (_num, "a number"),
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


def write(path, data):
    path = Path(path)
    check(data, str(path))
    path.write_text(json.dumps(data, indent=2) + "\n")
    return path


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise PromiseError(f"{path}: cannot read the promise file ({exc.strerror})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as exc:
        raise PromiseError(f"{path}: not JSON ({exc})") from None
    return check(data, str(path))
