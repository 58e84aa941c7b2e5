"""Gates per device kind, measured twice: from the GDS and from the SPICE subcircuit.

The generator writes NAME.spice from its own list of fingers. This module counts the devices again
from the drawn shapes alone (poly over diffusion, the kind read from the well and implants over each
gate) and from the netlist text alone, so that a finger drawn and not netlisted, or netlisted and not
drawn, shows as a difference (issue 2, Tests: "Geometry against netlist, a second measurement").
Layer numbers are restated here from the kit's layer table (sky130A, libs.tech/klayout/tech/
sky130A.lyp), not imported from the generator's layers.py, so that a wrong number there is not shared.
"""
import math
import re
from pathlib import Path

import klayout.db as db

# (layer, datatype), sky130A.lyp: <name>poly.drawing - 66/20</name> and so on
POLY, DIFF = (66, 20), (65, 20)
NWELL, NSDM, PSDM = (64, 20), (93, 44), (94, 20)
LVTN, HVTP = (125, 44), (78, 44)

# (layer: under all of the gate / under none of it) -> kind. A threshold implant not listed for a
# kind must be absent, since it would make another device (nfet_01v8_lvt, pfet_01v8_hvt) that this
# project does not draw. Any other combination, a gate partly under a layer included, is refused.
KINDS = {
    "pfet_01v8_lvt": {NWELL: True, PSDM: True, NSDM: False, LVTN: True, HVTP: False},
    "pfet_01v8": {NWELL: True, PSDM: True, NSDM: False, LVTN: False, HVTP: False},
    "nfet_01v8": {NWELL: False, NSDM: True, PSDM: False, LVTN: False, HVTP: False},
}
PREFIX = "sky130_fd_pr__"


class GateCheckError(ValueError):
    pass


def _tally(out, kind, count, area):
    t = out.setdefault(kind, {"count": 0, "area_um2": 0.0})
    t["count"] += count
    t["area_um2"] += area


# ---------------------------------------------------------------- GDS

def _region(layout, top, ld):
    """All shapes of one layer under top, flattened through every level of the hierarchy."""
    index = layout.find_layer(*ld)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def _under(gate, layer):
    """True when the gate lies wholly under layer, False when wholly outside, None when partly."""
    if (gate - layer).is_empty():
        return True
    if (gate & layer).is_empty():
        return False
    return None


def gds_gates(gds_path):
    path = Path(gds_path)
    if not path.is_file():
        raise GateCheckError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as exc:
        raise GateCheckError(f"{path}: cannot read as GDS ({exc})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(c.name for c in tops) or "none"
        raise GateCheckError(f"{path}: expected one top cell, found {len(tops)} ({names})")
    top = tops[0]
    um2 = layout.dbu ** 2                      # polygon areas come in database units squared
    layers = {ld: _region(layout, top, ld) for ld in (POLY, DIFF, NWELL, NSDM, PSDM, LVTN, HVTP)}
    out = {}
    # a gate is poly over diffusion; merged, each separate polygon is one finger
    for poly in (layers[POLY] & layers[DIFF]).merged().each():
        gate = db.Region(poly)
        seen = {ld: _under(gate, layers[ld]) for ld in KINDS["nfet_01v8"]}
        kind = next((k for k, want in KINDS.items() if want == seen), None)
        if kind is None:
            c = poly.bbox().center()
            where = f"({c.x * layout.dbu:.3f}, {c.y * layout.dbu:.3f}) um"
            found = ", ".join(f"{l}/{d} {'all' if v else 'part' if v is None else 'none'}"
                              for (l, d), v in seen.items())
            raise GateCheckError(f"{path}: gate at {where} in {top.name} is no device drawn here "
                                 f"(under {found})")
        _tally(out, kind, 1, poly.area() * um2)
    return out


# ---------------------------------------------------------------- SPICE

def _um(text, key, where):
    """W or L: a plain number (um, the kit's models scale by 1e-6) or one with a 'u' suffix."""
    m = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)u?", text, re.I)
    try:
        v = float(m.group(1)) if m else math.nan
    except ValueError:
        v = math.nan
    if not (math.isfinite(v) and v > 0):
        raise GateCheckError(f"{where}: {key}={text} is not a length in um")
    return v


def _count(text, key, where):
    if not re.fullmatch(r"[1-9][0-9]*", text):
        raise GateCheckError(f"{where}: {key}={text} is not a positive integer")
    return int(text)


def _device(tokens, where):
    """(kind, count, area_um2) of one X line: Xname d g s b model key=value ..."""
    k = next((i for i, t in enumerate(tokens) if "=" in t), len(tokens))
    if k != 6:
        raise GateCheckError(f"{where}: expected Xname d g s b model before the parameters")
    model = tokens[5]
    if not model.lower().startswith(PREFIX) or len(model) == len(PREFIX):
        raise GateCheckError(f"{where}: {model} is not a {PREFIX} device")
    params = {}
    for t in tokens[6:]:
        key, eq, val = t.partition("=")
        if not (eq and key and val) or key.lower() in params:
            raise GateCheckError(f"{where}: cannot read parameter {t!r}")
        params[key.lower()] = val
    for key in ("w", "l"):
        if key not in params:
            raise GateCheckError(f"{where}: no {key.upper()}=")
    w, l = _um(params["w"], "W", where), _um(params["l"], "L", where)
    n = _count(params.get("nf", "1"), "nf", where) * _count(params.get("m", "1"), "m", where)
    return model[len(PREFIX):].lower(), n, w * l * n


def _lines(text):
    """(line number, text) with '+' continuations joined and comments dropped."""
    out = []
    for no, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";", 1)[0].strip()   # ngspice's ';' starts an end-of-line comment
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise GateCheckError(f"line {no}: continuation with nothing to continue")
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:])
        else:
            out.append((no, line))
    return out


def spice_gates(spice_path):
    path = Path(spice_path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise GateCheckError(f"{path}: cannot read the netlist ({exc.strerror})") from None
    out, state = {}, "before"                 # before -> inside -> after the one subcircuit
    for no, line in _lines(text):
        where = f"{path}:{no}"
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if state != "before":
                raise GateCheckError(f"{where}: a second .subckt; one subcircuit is expected")
            state = "inside"
        elif head == ".ends":
            if state != "inside":
                raise GateCheckError(f"{where}: .ends with no .subckt open")
            state = "after"
        elif head == ".end" and state != "inside":
            continue
        elif state == "inside" and head.startswith("x"):
            kind, n, area = _device(tokens, where)
            _tally(out, kind, n, area)
        else:
            raise GateCheckError(f"{where}: cannot read {line!r}")
    if state == "before":
        raise GateCheckError(f"{path}: no .subckt")
    if state == "inside":
        raise GateCheckError(f"{path}: the .subckt has no .ends (truncated?)")
    return out


# ---------------------------------------------------------------- compare

def compare(a, b, tol=0.01):
    """Mismatches between two tallies: count exact, area within tol of the smaller of the two.

    The smaller value is the reference so that compare(a, b) and compare(b, a) agree (issue 2: 1 %).
    """
    out = []
    for kind in sorted(set(a) | set(b)):
        if kind not in a or kind not in b:
            out.append(f"{kind}: only in the {'first' if kind in a else 'second'}")
            continue
        (na, aa), (nb, ab) = ((t["count"], t["area_um2"]) for t in (a[kind], b[kind]))
        if na != nb:
            out.append(f"{kind}: {na} gates against {nb}")
        if abs(aa - ab) > tol * min(abs(aa), abs(ab)):
            out.append(f"{kind}: {aa:.4f} um2 of gate against {ab:.4f} um2 (more than {tol:.0%})")
    return out
