"""The promises rule: every guard ring and dummy that a layout's promise file names must be found in its
GDS. A block's file is checked for the block's own rings and then per instance: the instance's transform
moves its primitive's promise boxes, and a promise's net is the one under the instance's own label of the
port, so a primitive placed twice is checked twice on its own wiring. Spacing, width and device matching
are left to DRC and LVS."""
import sys
from pathlib import Path

import klayout.db as db

from ..layout import promises as promise_file
from .geometry import Geometry, GeometryError
from .recognise import RECOGNISERS


class RuleError(ValueError):
    pass


def _instances(data, path, transform=None, nets=None, label=None, cell=None, seen=()):
    """(label, cell, its data, transform in um, port -> net) for the cell itself and, in a block's file,
    each instance, a placed block's own instances included. An instance's cell is the one its entry
    names, which may be a copy of the cell its promise file describes."""
    transform = transform or db.DCplxTrans()
    nets = nets or {port: port for port in data["ports"]}
    path = Path(path)
    if path.resolve() in seen:
        raise RuleError(f"{path}: the block places itself, through {' and '.join(str(p) for p in seen)}")
    out = [(label or data["cell"], cell or data["cell"], data, transform, nets)]
    for instance in data.get("instances", []):
        where = path.parent / instance["promises"]
        try:
            placed = promise_file.read_any(where)
        except promise_file.PromiseError as exc:
            raise RuleError(f"{path}: instance {instance['name']}: {exc}") from None
        unnamed = [port for port in placed["ports"] if port not in instance["nets"]]
        unknown = [port for port in instance["nets"] if port not in placed["ports"]]
        if unnamed or unknown:
            raise RuleError(f"{path}: instance {instance['name']}: "
                            + (f"no net for port {', '.join(unnamed)}" if unnamed else
                               f"{', '.join(unknown)} is not a port of {placed['cell']}"))
        moved = transform * db.DCplxTrans(1, instance["rot"], instance["mirror"], instance["x_um"],
                                          instance["y_um"])
        # port nets named as above
        named = {port: nets.get(net, net) for port, net in instance["nets"].items()}
        text = f"{instance['name']} ({instance['cell']})"
        out += _instances(placed, where, moved, named, text if label is None else f"{label}/{text}",
                          instance["cell"], seen + (path.resolve(),))
    return out


def _placed(geometry, cell, transform):
    # within half a nanometre, at any depth
    return any(name == cell and (placement.disp - transform.disp).length() < 5e-4
               and placement.angle == transform.angle and placement.is_mirror() == transform.is_mirror()
               for name, placement in geometry.placements)


def _box_nm(transform, box_um):
    box = transform * db.DBox(*box_um)
    return db.Box(*(round(v * 1000) for v in (box.left, box.bottom, box.right, box.top)))


def _port_net(geometry, cell, transform, port):
    """The net under the instance's label of port, or None when the cell labels no such port."""
    for metal, (x, y) in geometry.labels.get(cell, {}).get(port, []):
        point = transform * db.DPoint(x / 1000, y / 1000)
        net = geometry.net_at(metal, (round(point.x * 1000), round(point.y * 1000)))
        if net is not None:
            return net
    return None


def _promises(primitive):
    """(what, kind, promise, port) of each ring, then each dummy."""
    promises = primitive["promises"]
    items = [(f"ring {ring['kind']}", ring["kind"], ring, ring["net"]) for ring in promises["rings"]]
    items += [(f"dummy {dummy['kind']} at {dummy['place']}", dummy["kind"], dummy, dummy["tie"])
              for dummy in promises["dummies"]]
    return items


def check(gds, json_path, out=print):
    """Run the rule; returns (found, missing)."""
    try:
        data = promise_file.read_any(json_path)
    except promise_file.PromiseError as exc:
        raise RuleError(str(exc)) from None
    try:
        geometry = Geometry(gds, data["cell"])
    except GeometryError as exc:
        raise RuleError(str(exc)) from None

    found = missing = 0
    for label, cell, primitive, transform, nets in _instances(data, json_path):
        if label != cell and not _placed(geometry, cell, transform):
            raise RuleError(f"{gds}: {label} is not placed where {json_path} says")
        for what, kind, promise, port in _promises(primitive):
            net = _port_net(geometry, cell, transform, port)
            if net is None:
                reason = f"port {port} has no label on a conductor in {cell}"
            else:
                reason = RECOGNISERS[kind](geometry, promise, _box_nm(transform, promise["box_um"]), net)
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
