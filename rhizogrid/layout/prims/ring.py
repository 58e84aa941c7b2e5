"""Closed rings of taps: a primitive's body contact, and a guard ring around what it has drawn.

Four tap strips (li1, met1 and contacts on each, templates.tap) meet at the corners. A body ring
sits RING_GAP outside the core and, for ntap, in one N-well over the whole cell (the well a PMOS row
sits in). A guard ring keeps every shape of its own outside a box: ptap with its psdm, or ntap in an
N-well of its own, a loop as wide as nwell.1 asks, so that the core inside stays on the substrate.
The ring's net is a met1 pin on its top strip. Each returns the ring's promise (kind, net, the
tap's outer box in um).
"""
import klayout.db as db

from .. import Rect
from ..export import _box
from ..tech.sky130a import rules as R
from ..tech.sky130a.templates import tap
from .shapes import pin, rect


def _well_inside(width):
    """A guard ring's N-well past the tap's inner edge: difftap.10's 180 nm, or as far as makes
    the loop nwell.1's 840 nm wide."""
    return max(R.NWELL_ENC_NTAP, R.NWELL_W - R.NWELL_ENC_NTAP - width)


def design_box(dsn):
    """Bounding box, nm, of every shape drawn so far (instances moved to their place)."""
    box = db.Box()
    for _, obj in dsn.items():
        if isinstance(obj, Rect):
            box += _box(obj)
        elif hasattr(obj, "native_elements"):
            x, y = (int(v) for v in obj.xy)
            for e in obj.native_elements.values():
                box += _box(e).moved(x, y)
    return box


def has_layer(dsn, layer):
    """Whether anything drawn so far is on `layer` (drawing purpose)."""
    for _, obj in dsn.items():
        elements = [obj] if isinstance(obj, Rect) else \
            list(getattr(obj, "native_elements", {}).values())
        if any(isinstance(e, Rect) and e.layer[0] == layer for e in elements):
            return True
    return False


def _strips(dsn, kind, net, x0, y0, x1, y1, width, tag):
    """Tap strips whose inner edges are the box (x0, y0, x1, y1), nm; the promise."""
    t = width
    # the end cuts of the long strips sit at a corner, where only their own strip encloses them:
    # 60 nm more inset gives licon.7's 120 nm of tap and li.5's 80 nm of li1 along the strip
    corner = R.LICON_TAP_ENC - R.LICON_DIFF_ENC2
    strips = [((x0 - t, y0 - t), "R0", x1 - x0 + 2 * t, corner),
              ((x0 - t, y1), "R0", x1 - x0 + 2 * t, corner),
              ((x0, y0), "R90", y1 - y0, 200),
              ((x1 + t, y0), "R90", y1 - y0, 200)]
    for i, (xy, tf, length, inset) in enumerate(strips):
        inst = tap.generate(name=f"{tag}{i}", transform=tf,
                            params=dict(kind=kind, length=length, inset=inset, width=t))
        inst.xy = list(xy)
        dsn.append(inst)
    pin(dsn, x0, y1, x0 + R.M2_TRACK_W, y1 + t, "met1", net)
    return dict(kind=kind, net=net,
                box_um=[round(v / 1000, 3) for v in (x0 - t, y0 - t, x1 + t, y1 + t)])


def _grown(dsn, gap):
    """design_box grown by gap nm on every side, on the grid: (x0, y0, x1, y1)."""
    box = design_box(dsn)
    return (R.snap(box.left - gap), R.snap(box.bottom - gap), R.snap(box.right + gap),
            R.snap(box.top + gap))


def around(dsn, kind, net, gap=R.RING_GAP):
    """The body ring, `gap` nm outside everything in dsn; an ntap ring's N-well covers it all."""
    x0, y0, x1, y1 = _grown(dsn, gap)
    t = R.TAP_W
    promise = _strips(dsn, kind, net, x0, y0, x1, y1, t, "ring")
    if kind == "ntap":
        e = R.NWELL_ENC_NTAP
        rect(dsn, x0 - t - e, y0 - t - e, x1 + t + e, y1 + t + e, "nwell")
    return promise


def guard(dsn, kind, net, box, width=R.TAP_W, tag="guard"):
    """A guard ring with every shape of its own outside box (x0, y0, x1, y1, nm, on the grid)."""
    x0, y0, x1, y1 = box
    R.check_grid(x0, y0, x1, y1, width)
    # the tap's inner edge: past its implant's enclosure, or past its N-well's inner reach
    inner = _well_inside(width) if kind == "ntap" else R.IMPLANT_ENC
    promise = _strips(dsn, kind, net, x0 - inner, y0 - inner, x1 + inner, y1 + inner, width, tag)
    if kind == "ntap":
        # a loop of N-well, four rects round the box
        out = inner + width + R.NWELL_ENC_NTAP
        ox0, oy0, ox1, oy1 = x0 - out, y0 - out, x1 + out, y1 + out
        rect(dsn, ox0, oy0, ox1, y0, "nwell")
        rect(dsn, ox0, y1, ox1, oy1, "nwell")
        rect(dsn, ox0, y0, x0, y1, "nwell")
        rect(dsn, x1, y0, ox1, y1, "nwell")
    return promise


def guard_around(dsn, kind, net, width=R.TAP_W):
    """A guard ring around everything in dsn, its shapes kept from the core's by the kit's spacings:
    ptap's psdm psd.2's 380 nm from the core's implants; ntap's N-well nwell.2a's 1.27 um from a
    core's N-well, or difftap.9's 340 nm from a core's diffusion (whose implant, already in the box,
    reaches 125 nm past it)."""
    if kind == "ptap":
        gap = R.IMPLANT_SPACE
    else:
        gap = R.NWELL_SPACE if has_layer(dsn, "nwell") else R.DIFF_NWELL_SPACE
    return guard(dsn, kind, net, _grown(dsn, gap), width)


def guard_net(kind, substrate=None):
    """A guard ring's net: a ptap ring taps the substrate, so it takes the cell's substrate net when
    the cell has one (two nets on one substrate would be shorted); else a port of its own, sub for
    ptap and well for ntap."""
    if kind == "ptap":
        return substrate or "sub"
    return "well"
