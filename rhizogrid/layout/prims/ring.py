"""A closed ring of taps around what a primitive has drawn: its body or substrate contact.

Four tap strips (li1, met1 and contacts on each, templates.tap) meet at the corners; a ring of ntap
sits in an N-well that reaches difftap.10's 180 nm past it. The ring's net is a met1 pin on its top
strip. Returns the ring's promise (kind, net, outer box in um).
"""
import klayout.db as db

from .. import Rect
from ..export import _box
from ..tech.sky130a import rules as R
from ..tech.sky130a.templates import tap
from .shapes import pin, rect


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


def around(dsn, kind, net, gap=R.RING_GAP):
    """Draw the ring `gap` nm outside everything in dsn; the promise it makes."""
    box = design_box(dsn)
    x0, y0 = R.snap(box.left - gap), R.snap(box.bottom - gap)
    x1, y1 = R.snap(box.right + gap), R.snap(box.top + gap)
    t = R.TAP_W
    # the end cuts of the long strips sit at a corner, where only their own strip encloses them:
    # 60 nm more inset gives licon.7's 120 nm of tap and li.5's 80 nm of li1 along the strip
    corner = R.LICON_TAP_ENC - R.LICON_DIFF_ENC2
    strips = [((x0 - t, y0 - t), "R0", x1 - x0 + 2 * t, corner),
              ((x0 - t, y1), "R0", x1 - x0 + 2 * t, corner),
              ((x0, y0), "R90", y1 - y0, 200),
              ((x1 + t, y0), "R90", y1 - y0, 200)]
    for i, (xy, tf, length, inset) in enumerate(strips):
        inst = tap.generate(name=f"ring{i}", transform=tf,
                            params=dict(kind=kind, length=length, inset=inset))
        inst.xy = list(xy)
        dsn.append(inst)
    if kind == "ntap":
        e = R.NWELL_ENC_NTAP
        rect(dsn, x0 - t - e, y0 - t - e, x1 + t + e, y1 + t + e, "nwell")
    pin(dsn, x0, y1, x0 + R.M2_TRACK_W, y1 + t, "met1", net)
    return dict(kind=kind, net=net,
                box_um=[round(v / 1000, 3) for v in (x0 - t, y0 - t, x1 + t, y1 + t)])
