"""tia, the transimpedance amplifier: the op-amp and the feedback network, each placed whole from the
GDS that `rhizogrid block` drew. tia_fb stands mirrored left of the op-amp, so that R_f faces it, with
its top under the row of the op-amp's inverting input. The sensor node leaves the gap between C_f and
R_f upward and runs across to that input, far from fb and out. A ptap ring on the substrate net goes
around both blocks, strapped in met1 to the outer ring of each.
"""
import math
import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import netlist
from ..tech.sky130a import rules as R
from .block import TRANSFORMS, Block, BlockError

PORTS = ["in", "vb", "out", "fb", "ibias", "vdd", "vss"]
CELLS = ("ota", "tia_fb")
# R_f faces the op-amp
FB_TRANSFORM = "MY"
GAP = 2 * R.BLOCK_HALO + R.BLOCK_PITCH
STRAP = 1000        # met1 from the outer ring to each block's, nm wide

P = R.BLOCK_PITCH
_LINE = re.compile(r"^X(?P<name>\S+)\s+(?P<rest>.+)$")


@dataclass
class Top:
    ports: list
    nets: dict          # cell -> its nets, in its subcircuit's order
    where: dict         # cell -> line


def read(path):
    """The two blocks of tia's subcircuit and their nets, refused unless it holds one op-amp and one
    feedback network on the TIA's ports."""
    (words, at), body = netlist.subcircuit(path, BlockError, "tia")
    if words[1:] != ["tia", *PORTS]:
        raise BlockError(f"{at}: expected .subckt tia {' '.join(PORTS)}")
    nets, where = {}, {}
    for line, place in body:
        match = _LINE.match(line)
        if not match:
            raise BlockError(f"{place}: cannot read {line!r} as an instance of ota or tia_fb")
        *connected, cell = match["rest"].split()
        if cell not in CELLS:
            raise BlockError(f"{place}: tia places {' and '.join(CELLS)}, not {cell}")
        if cell in nets:
            raise BlockError(f"{place}: a second {cell}; tia holds one of each")
        nets[cell], where[cell] = connected, place
    missing = [cell for cell in CELLS if cell not in nets]
    if missing:
        raise BlockError(f"{path}: tia holds no {' and no '.join(missing)}")
    return Top(list(PORTS), nets, where)


def _named(top, cell, sub):
    """{port: net} of a placed block, its ports from its promise file."""
    connected = top.nets[cell]
    if len(connected) != len(sub.ports):
        raise BlockError(f"{top.where[cell]}: {cell} has {len(sub.ports)} ports ({' '.join(sub.ports)}), "
                         f"{len(connected)} nets given")
    return dict(zip(sub.ports, connected))


def draw(top, command=None, blocks="build/blocks"):
    """The block, not yet written; the op-amp and the feedback network are read from blocks."""
    blocks = Path(blocks)
    block = Block("tia", substrate="vss")
    ota = block.subblock("ota", blocks / "ota.gds", blocks / "ota.json")
    fb = block.subblock("tia_fb", blocks / "tia_fb.gds", blocks / "tia_fb.json")
    ota_nets, fb_nets = _named(top, "ota", ota), _named(top, "tia_fb", fb)
    if ota_nets.get("vss") != block.substrate or fb_nets.get("sub") != block.substrate:
        raise BlockError(f"{top.where['ota']}: the op-amp's vss and the feedback network's sub must both "
                         f"be on {block.substrate}, the one substrate net")
    node = fb_nets.get("a")
    inputs = [port for port in ("inp", "inn") if ota_nets.get(port) == node]
    if len(inputs) != 1:
        raise BlockError(f"{top.where['tia_fb']}: tia_fb's a ({node}) must meet exactly one input of the "
                         f"op-amp, which the floorplan joins to it")
    sense = inputs[0]
    for port in top.ports:
        if port not in ota_nets.values() and port not in fb_nets.values():
            raise BlockError(f"{top.where['ota']}: the port {port} is on neither block")

    block.place("ota", ota, ota_nets, at=(0, 0))
    # fb's top a track and a halo under the input's row
    _, pin = block.pin("ota", sense)
    row = round(pin.center().y / P)
    rotation, mirror = TRANSFORMS[FB_TRANSFORM]
    mirrored = fb.box().transformed(db.Trans(rotation // 90, mirror, 0, 0))
    top_y = (row - 1) * P - R.BLOCK_HALO
    x = block.instances["ota"].box.left - GAP - mirrored.right
    y = math.floor((top_y - mirrored.top) / R.GRID) * R.GRID
    block.place("fb", fb, fb_nets, transform=FB_TRANSFORM, at=(R.snap(x), y))

    # in, up and across
    up = block.access(node, "fb", "a", "top")
    across = block.access(node, "ota", sense, "left", near=row)
    block.route(node, up, (up.mn[0], across.mn[1]), across)
    block.port(node, across.layer, across.mn)

    # the other ports on the blocks' own pins
    for instance, nets in (("ota", ota_nets), ("fb", fb_nets)):
        for port, net in nets.items():
            if net in top.ports and net not in block.ports and net != block.substrate and net != node:
                layer, box = block.pin(instance, port)
                block.port(net, layer, box=box)

    # substrate ring and straps
    outer = block.guard("ptap")
    for instance in ("ota", "fb"):
        block.strap(block.substrate, "met1", _strap(outer, block.outer_ring(instance)))
    block.ports.sort(key=top.ports.index)
    return block


def _strap(outer, inner):
    """met1 across the gap between two rings, on the side where they lie closest, at its middle."""
    gaps = {"left": inner.left - outer.left, "right": outer.right - inner.right,
            "bottom": inner.bottom - outer.bottom, "top": outer.top - inner.top}
    side = min(gaps, key=gaps.get)
    half = STRAP // 2
    x = R.snap((inner.left + inner.right) / 2)
    y = R.snap((inner.bottom + inner.top) / 2)
    return {"left": db.Box(outer.left, y - half, inner.left + R.TAP_W, y + half),
            "right": db.Box(inner.right - R.TAP_W, y - half, outer.right, y + half),
            "bottom": db.Box(x - half, outer.bottom, x + half, inner.bottom + R.TAP_W),
            "top": db.Box(x - half, inner.top - R.TAP_W, x + half, outer.top)}[side]
