"""Placement and routing grids of sky130A (laygo2 objects): a row's, made from its pitch, and a block's.

The placement grid's x pitch is the MOS finger pitch P = L + SD, so a unit of nf fingers moves by nf
columns. The routing grid crosses met1 columns on the source/drain regions with horizontal met2
buses, a via1 wherever they meet, and the gate grid crosses li1 columns on the gate edges with the
met1 strips over the poly bars. A block's grids cross met3 columns with met2 or met4 rows.
"""
from ... import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid

from . import rules as R
from .templates import block_via, via_stack

PAD = (R.VIA + 2 * R.M1_ENC_VIA2) // 2   # half via1 pad (via.5a, m2.5)
VIA1 = via_stack("met1", "met2")
MCON = via_stack("li1", "met1")


def placement(pitch_x):
    return PlacementGrid(name="placement",
                         vgrid=OneDimGrid(name="placement_x", scope=[0, pitch_x], elements=[0]),
                         hgrid=OneDimGrid(name="placement_y", scope=[0, R.GRID], elements=[0]))


def _repeat(value, count, **options):
    return CircularMapping([value] * count, **options)


def _routing(name, pitch_x, tracks, vlayer, hlayer, vwidth, hwidth, via, columns=(0,), pad=PAD):
    """Columns at `columns` in every pitch_x of x; tracks at the given y (nm, ascending)."""
    span = tracks[-1] + R.M2_TRACK_PITCH
    track_count, column_count = len(tracks), len(columns)
    return RoutingGrid(
        name=name,
        vgrid=OneDimGrid(name=f"{name}_x", scope=[0, pitch_x], elements=list(columns)),
        hgrid=OneDimGrid(name=f"{name}_y", scope=[0, span], elements=list(tracks)),
        vwidth=_repeat(vwidth, column_count), hwidth=_repeat(hwidth, track_count),
        # wire ends cover the via pad
        vextension=_repeat(pad, column_count), hextension=_repeat(pad, track_count),
        vextension0=_repeat(pad, column_count), hextension0=_repeat(pad, track_count),
        vlayer=_repeat([vlayer, "drawing"], column_count, dtype=object),
        hlayer=_repeat([hlayer, "drawing"], track_count, dtype=object),
        pin_vlayer=_repeat([vlayer, "pin"], column_count, dtype=object),
        pin_hlayer=_repeat([hlayer, "pin"], track_count, dtype=object),
        viamap=CircularMappingArray(elements=[[via] * track_count] * column_count, dtype=object),
        xcolor=_repeat(None, column_count, dtype=object), ycolor=_repeat(None, track_count, dtype=object),
        primary_grid="horizontal")


def m1m2(pitch_x, tracks):
    """met1 columns (M1_COL wide, m1.1) crossing met2 buses (M2_TRACK_W wide, m2.1) through via1."""
    return _routing("m1m2", pitch_x, tracks, "met1", "met2", R.M1_COL, R.M2_TRACK_W, VIA1)


def gates(pitch_x, l, bars):
    """li1 gate columns and met1 gate strips over the poly bars (at y `bars`, ascending)."""
    # Columns on the gate edges keep a strip m1.2 clear of its neighbour's across the SD gap.
    return _routing("gates", pitch_x, bars, "li1", "met1", R.LI_W, R.M1_BAR_H, MCON,
                    columns=(R.SD // 2, R.SD // 2 + l), pad=0)


def bus_tracks(y0, count):
    """y centres of `count` met2 buses from y0 up, M2_TRACK_PITCH apart (m2.2 with margin)."""
    return [y0 + i * R.M2_TRACK_PITCH for i in range(count)]


def _block_grid(name, hlayer, via):
    pitch, ext = R.BLOCK_PITCH, R.BLOCK_EXTENSION
    return RoutingGrid(
        name=name,
        vgrid=OneDimGrid(name=f"{name}_x", scope=[0, pitch], elements=[0]),
        hgrid=OneDimGrid(name=f"{name}_y", scope=[0, pitch], elements=[0]),
        vwidth=_repeat(R.BLOCK_WIRE, 1), hwidth=_repeat(R.BLOCK_WIRE, 1),
        # wire ends cover the via pads
        vextension=_repeat(ext, 1), hextension=_repeat(ext, 1),
        vextension0=_repeat(ext, 1), hextension0=_repeat(ext, 1),
        vlayer=_repeat(["met3", "drawing"], 1, dtype=object),
        hlayer=_repeat([hlayer, "drawing"], 1, dtype=object),
        pin_vlayer=_repeat(["met3", "pin"], 1, dtype=object),
        pin_hlayer=_repeat([hlayer, "pin"], 1, dtype=object),
        viamap=CircularMappingArray(elements=[[via]], dtype=object),
        xcolor=_repeat(None, 1, dtype=object), ycolor=_repeat(None, 1, dtype=object),
        primary_grid="horizontal")


def block():
    """{horizontal metal: grid}: met2 rows and met4 rows, each crossing the met3 columns, BLOCK_PITCH
    apart from the block's origin."""
    return {"met2": _block_grid("m2m3", "met2", block_via("met2", "met3")),
            "met4": _block_grid("m3m4", "met4", block_via("met3", "met4"))}
