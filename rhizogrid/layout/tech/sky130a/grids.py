"""Placement and routing grids of sky130A (laygo2 objects), made per row from its pitch.

The placement grid's x pitch is the MOS finger pitch P = L + SD, so a unit of nf fingers moves by nf
columns. The routing grid pairs met1 columns (vertical, on every source/drain region) with met2
tracks (horizontal buses); its via map puts a via1 wherever a bus meets a column. The li1 grid
holds the gate bars' local interconnect. Widths and spacings come from rules.py.
"""
import numpy as np
from laygo2.object.grid import (CircularMapping as CM, CircularMappingArray as CMA, OneDimGrid,
                                PlacementGrid, RoutingGrid)

from . import rules as R
from .templates import via1

PAD = (R.VIA + 2 * R.M1_ENC_VIA2) // 2   # half the via1 pad along a wire (via.5a, m2.5)


def placement(pitch_x):
    return PlacementGrid(name="placement",
                         vgrid=OneDimGrid(name="px", scope=[0, pitch_x], elements=[0]),
                         hgrid=OneDimGrid(name="py", scope=[0, R.GRID], elements=[0]))


def _routing(name, pitch_x, tracks, vlayer, hlayer, vwidth, hwidth, via):
    """Columns every pitch_x in x; tracks at the given y (nm, ascending)."""
    span = tracks[-1] + R.M2_TRACK_PITCH
    n = len(tracks)
    return RoutingGrid(
        name=name,
        vgrid=OneDimGrid(name=f"{name}_x", scope=[0, pitch_x], elements=[0]),
        hgrid=OneDimGrid(name=f"{name}_y", scope=[0, span], elements=list(tracks)),
        vwidth=CM([vwidth]), hwidth=CM([hwidth] * n),
        # wires run past the end column or track by half a via pad, so the pad is covered
        vextension=CM([PAD]), hextension=CM([PAD] * n),
        vextension0=CM([PAD]), hextension0=CM([PAD] * n),
        vlayer=CM([[vlayer, "drawing"]], dtype=object),
        hlayer=CM([[hlayer, "drawing"]] * n, dtype=object),
        pin_vlayer=CM([[vlayer, "pin"]], dtype=object),
        pin_hlayer=CM([[hlayer, "pin"]] * n, dtype=object),
        viamap=CMA(elements=[[via] * n], dtype=object),
        xcolor=CM([None], dtype=object), ycolor=CM([None] * n, dtype=object),
        primary_grid="horizontal")


def m1m2(pitch_x, tracks):
    """met1 columns (M1_COL wide, m1.1) crossing met2 buses (M2_TRACK_W wide, m2.1) through via1."""
    return _routing("m1m2", pitch_x, tracks, "met1", "met2", R.M1_COL, R.M2_TRACK_W, via1)


def bus_tracks(y0, count):
    """y centres of `count` met2 buses from y0 up, M2_TRACK_PITCH apart (m2.2 with margin)."""
    return [y0 + i * R.M2_TRACK_PITCH for i in range(count)]
