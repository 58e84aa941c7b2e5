"""Closed rings of taps: a primitive's body contact, and a guard ring around what it has drawn.

Four tap strips meet at the corners, and the ring's net is a met1 pin on the top strip. A body
ring sits RING_GAP outside the core and, for ntap, in one N-well over the whole cell. A guard ring
keeps every shape of its own outside a box, an ntap one in an N-well loop of its own, so that the
core inside stays on the substrate. Each function that draws a ring returns its promise.
"""
import klayout.db as db

from .. import Rect
from ..export import placed, rect_box
from ..tech.sky130a import rules as R
from ..tech.sky130a.templates import tap
from .shapes import pin, rect


def _well_inside(width):
    """A guard ring's N-well past the tap's inner edge."""
    # difftap.10, or nwell.1 width
    return max(R.NWELL_ENC_NTAP, R.NWELL_W - R.NWELL_ENC_NTAP - width)


def design_box(design):
    """Bounding box, nm, of every shape drawn so far."""
    box = db.Box()
    for _, obj in design.items():
        if isinstance(obj, Rect):
            box += rect_box(obj)
        elif hasattr(obj, "native_elements"):
            # rotation included, as the GDS places it
            for element in obj.native_elements.values():
                box += rect_box(element).transformed(placed(obj))
    return box


def has_layer(design, layer):
    """Whether anything drawn so far is on `layer` (drawing purpose)."""
    for _, obj in design.items():
        elements = [obj] if isinstance(obj, Rect) else \
            list(getattr(obj, "native_elements", {}).values())
        if any(isinstance(e, Rect) and e.layer[0] == layer for e in elements):
            return True
    return False


def _strips(design, kind, net, x0, y0, x1, y1, width, tag):
    """Tap strips with their inner edges on the box; returns the promise."""
    # A long strip's end cuts sit at a corner that only their own strip encloses, so 60 nm more
    # inset keeps licon.7's 120 nm and li.5's 80 nm along the strip.
    corner = R.LICON_TAP_ENC - R.LICON_DIFF_ENC2
    strips = [((x0 - width, y0 - width), "R0", x1 - x0 + 2 * width, corner),
              ((x0 - width, y1), "R0", x1 - x0 + 2 * width, corner),
              ((x0, y0), "R90", y1 - y0, R.RING_SIDE_INSET),
              ((x1 + width, y0), "R90", y1 - y0, R.RING_SIDE_INSET)]
    for i, (xy, transform, length, inset) in enumerate(strips):
        inst = tap.generate(name=f"{tag}{i}", transform=transform,
                            params=dict(kind=kind, length=length, inset=inset, width=width))
        inst.xy = list(xy)
        design.append(inst)
    pin(design, x0, y1, x0 + R.M2_TRACK_W, y1 + width, "met1", net)
    return dict(kind=kind, net=net,
                box_um=[round(v / 1000, 3) for v in (x0 - width, y0 - width, x1 + width, y1 + width)])


def _grown(design, gap):
    """design_box grown by gap nm on every side, on the grid: (x0, y0, x1, y1)."""
    box = design_box(design)
    return (R.snap(box.left - gap), R.snap(box.bottom - gap), R.snap(box.right + gap),
            R.snap(box.top + gap))


def around(design, kind, net, gap=R.RING_GAP):
    """The body ring, `gap` nm outside everything drawn."""
    x0, y0, x1, y1 = _grown(design, gap)
    width = R.TAP_W
    promise = _strips(design, kind, net, x0, y0, x1, y1, width, "ring")
    # one N-well over all
    if kind == "ntap":
        reach = width + R.NWELL_ENC_NTAP
        rect(design, x0 - reach, y0 - reach, x1 + reach, y1 + reach, "nwell")
    return promise


def guard(design, kind, net, box, width=R.TAP_W, tag="guard"):
    """A guard ring with every shape of its own outside box (x0, y0, x1, y1, nm, on the grid)."""
    x0, y0, x1, y1 = box
    R.check_grid(x0, y0, x1, y1, width)
    # clear of implant or N-well
    inner = _well_inside(width) if kind == "ntap" else R.IMPLANT_ENC
    promise = _strips(design, kind, net, x0 - inner, y0 - inner, x1 + inner, y1 + inner, width, tag)
    # N-well loop, four rects
    if kind == "ntap":
        out = inner + width + R.NWELL_ENC_NTAP
        ox0, oy0, ox1, oy1 = x0 - out, y0 - out, x1 + out, y1 + out
        rect(design, ox0, oy0, ox1, y0, "nwell")
        rect(design, ox0, y1, ox1, oy1, "nwell")
        rect(design, ox0, y0, x0, y1, "nwell")
        rect(design, x1, y0, ox1, y1, "nwell")
    return promise


def guard_gap(kind, wells):
    """A guard ring's room from the box it holds, nm; wells: an N-well lies inside."""
    # ptap by psd.2; ntap by nwell.2a from a core N-well, else difftap.9 from a diffusion that lies
    # 125 nm inside the box (its implant).
    if kind == "ptap":
        return R.IMPLANT_SPACE
    return R.NWELL_SPACE if wells else R.DIFF_NWELL_SPACE


def guard_around(design, kind, net, width=R.TAP_W):
    """A guard ring around everything drawn, kept from it by the kit's spacings."""
    gap = guard_gap(kind, kind == "ntap" and has_layer(design, "nwell"))
    return guard(design, kind, net, _grown(design, gap), width)


def strap(design, body, guard):
    """met1 from the body ring's top strip up to the guard ring's, which is on the same net."""
    # The two rings meet only through the substrate while both pins carry one net, so a strap joins
    # them in metal, where the extraction and the promises rule follow the net.
    bx0, _, bx1, by1 = (round(v * 1000) for v in body["box_um"])
    gy1 = round(guard["box_um"][3] * 1000)
    x = R.snap((bx0 + bx1) / 2)
    rect(design, x - R.M1_COL // 2, by1 - R.TAP_W, x + R.M1_COL // 2, gy1, "met1")


def guard_net(kind, substrate=None):
    """A guard ring's net: sub or the cell's substrate net for ptap, well for ntap."""
    # A ptap ring taps the substrate, so it takes the cell's substrate net; another would short to it.
    if kind == "ptap":
        return substrate or "sub"
    return "well"
