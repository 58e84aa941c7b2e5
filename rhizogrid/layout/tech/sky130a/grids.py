"""Placement and routing grids of sky130A (laygo2 objects), made per row from its pitch.

The placement grid's x pitch is the MOS finger pitch P = L + SD, so a unit of nf fingers moves by nf
columns. The routing grid pairs met1 columns (vertical, on every source/drain region) with met2
tracks (horizontal buses); its via map puts a via1 wherever a bus meets a column. The gate grid
pairs li1 columns on the gate edges with the met1 strips over the poly bars. Widths and spacings come from rules.py.
"""
from ... import CircularMapping as CM, CircularMappingArray as CMA, OneDimGrid, PlacementGrid, RoutingGrid

from . import rules as R
from .templates import via_stack

PAD = (R.VIA + 2 * R.M1_ENC_VIA2) // 2   # half the via1 pad along a wire (via.5a, m2.5)
VIA1 = via_stack("met1", "met2")
MCON = via_stack("li1", "met1")


def placement(pitch_x):
    return PlacementGrid(name="placement",
                         vgrid=OneDimGrid(name="px", scope=[0, pitch_x], elements=[0]),
                         hgrid=OneDimGrid(name="py", scope=[0, R.GRID], elements=[0]))


def _routing(name, pitch_x, tracks, vlayer, hlayer, vwidth, hwidth, via, columns=(0,), pad=PAD):
    """Columns at `columns` in every pitch_x of x; tracks at the given y (nm, ascending)."""
    span = tracks[-1] + R.M2_TRACK_PITCH
    n = len(tracks)
    m = len(columns)
    return RoutingGrid(
        name=name,
        vgrid=OneDimGrid(name=f"{name}_x", scope=[0, pitch_x], elements=list(columns)),
        hgrid=OneDimGrid(name=f"{name}_y", scope=[0, span], elements=list(tracks)),
        vwidth=CM([vwidth] * m), hwidth=CM([hwidth] * n),
        # wires run past the end column or track by `pad` (half a via pad, so the pad is covered)
        vextension=CM([pad] * m), hextension=CM([pad] * n),
        vextension0=CM([pad] * m), hextension0=CM([pad] * n),
        vlayer=CM([[vlayer, "drawing"]] * m, dtype=object),
        hlayer=CM([[hlayer, "drawing"]] * n, dtype=object),
        pin_vlayer=CM([[vlayer, "pin"]] * m, dtype=object),
        pin_hlayer=CM([[hlayer, "pin"]] * n, dtype=object),
        viamap=CMA(elements=[[via] * n] * m, dtype=object),
        xcolor=CM([None] * m, dtype=object), ycolor=CM([None] * n, dtype=object),
        primary_grid="horizontal")


def m1m2(pitch_x, tracks):
    """met1 columns (M1_COL wide, m1.1) crossing met2 buses (M2_TRACK_W wide, m2.1) through via1."""
    return _routing("m1m2", pitch_x, tracks, "met1", "met2", R.M1_COL, R.M2_TRACK_W, VIA1)


def gates(pitch_x, l, bars):
    """li1 gate columns and met1 gate strips over the poly bars (at y `bars`, ascending).

    The columns sit on the gates' left and right edges (SD/2 and SD/2 + L in each pitch), so a strip
    from the first gate's left edge (column 2k) to the last gate's right edge (column 2j + 1) covers
    its units' bars and stops short of a neighbour's (m1.2 across the SD gap). The strip is
    M1_BAR_H wide (mcon with m1.5's 60 nm each side); strips end flush with the gates (no pad).
    """
    return _routing("gates", pitch_x, bars, "li1", "met1", R.LI_W, R.M1_BAR_H, MCON,
                    columns=(R.SD // 2, R.SD // 2 + l), pad=0)


def bus_tracks(y0, count):
    """y centres of `count` met2 buses from y0 up, M2_TRACK_PITCH apart (m2.2 with margin)."""
    return [y0 + i * R.M2_TRACK_PITCH for i in range(count)]
