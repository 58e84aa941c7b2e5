"""Rects and pins that a primitive draws straight into its design, in integer nm on the 5 nm grid."""
from .. import Pin, Rect
from ..tech.sky130a import rules as R


def rect(design, x0, y0, x1, y1, layer):
    R.check_grid(x0, y0, x1, y1)
    design.append(Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, "drawing"]))


def box(design, layer, cx, cy, w, h):
    """A w x h rect centred on (cx, cy)."""
    rect(design, cx - w // 2, cy - h // 2, cx + w // 2, cy + h // 2, layer)


def pin(design, x0, y0, x1, y1, layer, net):
    design.append(Pin(xy=[[x0, y0], [x1, y1]], layer=[layer, "pin"], netname=net))
