"""The promises rule: every guard ring and dummy that a layout's promise file names is found in its GDS.

A primitive's file is checked on its own cell. A block's file is checked per instance: the
instance's transform moves every box of its primitive's promises, its `nets` name the nets, and the
net a promise must sit on is the one under the instance's own label of that port, so a primitive
placed twice is checked twice, each on its own wiring. It checks the promises only (presence,
closure, tie); spacing, width and device matching are drc's and lvs's.

Prints one line a promise, `found` or `MISSING` with what was seen instead, then a summary line.
Returns 0 when every promise is found, 1 when one is missing; a file that cannot be read, a cell
that is not there or an instance not placed where its block says raises RuleError.
"""
import sys
from pathlib import Path

import klayout.db as db

from ..layout import promises as promise_file
from .geometry import Geometry, GeometryError
from .recognise import RECOGNISERS


class RuleError(ValueError):
    pass


def _instances(data, path):
    """(label, cell, primitive's data, transform in um, port -> net) for each instance."""
    if "instances" not in data:
        return [(data["cell"], data["cell"], data, db.DCplxTrans(), {p: p for p in data["ports"]})]
    out = []
    for inst in data["instances"]:
        try:
            sub = promise_file.read(Path(path).parent / inst["promises"])
        except promise_file.PromiseError as exc:
            raise RuleError(f"{path}: instance {inst['name']}: {exc}") from None
        unnamed = [p for p in sub["ports"] if p not in inst["nets"]]
        unknown = [p for p in inst["nets"] if p not in sub["ports"]]
        if unnamed or unknown:
            raise RuleError(f"{path}: instance {inst['name']}: "
                            + (f"no net for port {', '.join(unnamed)}" if unnamed else
                               f"{', '.join(unknown)} is not a port of {sub['cell']}"))
        t = db.DCplxTrans(1, inst["rot"], inst["mirror"], inst["x_um"], inst["y_um"])
        out.append((f"{inst['name']} ({inst['cell']})", inst["cell"], sub, t, inst["nets"]))
    return out


def _placed(geo, cell, t):
    return any(name == cell and (p.disp - t.disp).length() < 5e-4 and p.angle == t.angle
               and p.is_mirror() == t.is_mirror() for name, p in geo.placements)


def _box_nm(t, box_um):
    b = t * db.DBox(*box_um)
    return db.Box(*(round(v * 1000) for v in (b.left, b.bottom, b.right, b.top)))


def _port_net(geo, cell, t, port):
    """The net under the instance's label of port, or None when the cell labels no such port."""
    for metal, (x, y) in geo.labels.get(cell, {}).get(port, []):
        p = t * db.DPoint(x / 1000, y / 1000)
        net = geo.net_at(metal, (round(p.x * 1000), round(p.y * 1000)))
        if net is not None:
            return net
    return None


def check(gds, json_path, out=print):
    """Run the rule; returns (found, missing)."""
    try:
        data = promise_file.read_any(json_path)
    except promise_file.PromiseError as exc:
        raise RuleError(str(exc)) from None
    try:
        geo = Geometry(gds, data["cell"])
    except GeometryError as exc:
        raise RuleError(str(exc)) from None
    found = missing = 0
    for label, cell, prim, t, nets in _instances(data, json_path):
        if label != cell and not _placed(geo, cell, t):
            raise RuleError(f"{gds}: {label} is not placed where {json_path} says")
        items = [(f"ring {r['kind']}", r["kind"], r, r["net"]) for r in prim["promises"]["rings"]]
        items += [(f"dummy {d['kind']} at {d['place']}", d["kind"], d, d["tie"])
                  for d in prim["promises"]["dummies"]]
        for what, kind, promise, port in items:
            net = _port_net(geo, cell, t, port)
            if net is None:
                reason = f"port {port} has no label on a conductor in {cell}"
            else:
                reason = RECOGNISERS[kind](geo, promise, _box_nm(t, promise["box_um"]), net)
            text = f"{label}: {what}, on {nets[port]}"
            if reason is None:
                found += 1
                out(f"found    {text}")
            else:
                missing += 1
                out(f"MISSING  {text}: {reason}")
    out(f"promises: {found} found, {missing} missing in {gds} ({data['cell']})")
    return found, missing


def main(gds, json_path):
    try:
        _, missing = check(gds, json_path)
    except RuleError as exc:
        print(f"rhizogrid: error: promises rule cannot run: {exc}", file=sys.stderr)
        return 2
    return 1 if missing else 0
