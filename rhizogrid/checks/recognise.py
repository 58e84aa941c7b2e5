"""One recogniser a kind of promise. Each looks in a Geometry at the promise's box (nm, already moved to
its instance's place) and returns None when it finds what was promised, or else what it found instead.
`net` is the net of the port that the promise names, and None for a port without a label, which no
recogniser takes as a tie."""
import klayout.db as db

from .geometry import inside_point


def _region(box):
    return db.Region(box)


def _covers(region, box):
    return (_region(box) - region).is_empty()


def _net_of(geometry, conductor, region):
    point = inside_point(region)
    return None if point is None else geometry.net_at(conductor, point)


def _sides(box, tap):
    """Contact bands of a ring, from its outer edge to its largest hole."""
    hole = max((db.Polygon(list(tap.each_point_hole(i))).bbox() for i in range(tap.holes())),
               key=lambda bbox: bbox.area())
    # Corners count for the top and bottom sides only, so a left or right contact lies along its side.
    return {"left": db.Box(box.left, hole.bottom, hole.left, hole.top),
            "right": db.Box(hole.right, hole.bottom, box.right, hole.top),
            "bottom": db.Box(box.left, box.bottom, box.right, hole.bottom),
            "top": db.Box(box.left, hole.top, box.right, box.top)}


def ring(geometry, promise, box, net):
    """A closed, contacted tap loop whose outer edge is the box, on the port's net."""
    kind = promise["kind"]
    regions = geometry.regions
    in_box = (regions["tap"] & _region(box)).merged()
    taps = [polygon for polygon in in_box.each() if polygon.bbox() == box]
    if not taps:
        return f"no tap loop whose outer edge is the box ({in_box.count()} piece(s) of tap in it)"
    loop = db.Region(taps[0])
    if taps[0].holes() < 1:
        return "the tap is not closed: it has a gap"

    # implant and well
    implant, other = ("psdm", "nsdm") if kind == "ptap" else ("nsdm", "psdm")
    if not (loop - regions[implant]).is_empty():
        wrong = not (loop & regions[other]).is_empty()
        hint = f" (under {other}: the other kind of tap)" if wrong else ""
        return f"tap not all under {implant}{hint}"
    if kind == "ntap" and not (loop - regions["nwell"]).is_empty():
        return "an ntap ring outside N-well"
    if kind == "ptap" and not (loop & regions["nwell"]).is_empty():
        return "a ptap ring in N-well"

    # contacts and net
    sides = _sides(box, taps[0])
    bare = [side for side, band in sides.items() if (regions["licon1"] & loop & _region(band)).is_empty()]
    if bare:
        return f"no contact on its {', '.join(bare)} side"
    found = _net_of(geometry, "tap", loop)
    if net is None or found != net:
        return "the tap is not on the port's net"
    return None


def mos(geometry, promise, box, net):
    """`count` gates in the box, each with its source and drain on the tie net."""
    inside = geometry.regions["gate"].interacting(_region(box))
    if inside.count() != promise["count"]:
        return f"{inside.count()} gate(s) over diffusion in its box, {promise['count']} promised"
    for gate in inside.each():
        gate_region = db.Region(gate)
        if _net_of(geometry, "polyc", gate_region) != net or net is None:
            return "a gate not on the tie net (floating or on another net)"
        beside = geometry.conductor_region("sd").interacting(gate_region.sized(1))
        if beside.count() == 0:
            return "a gate with no source or drain beside it"
        for sd in beside.each():
            if _net_of(geometry, "sd", db.Region(sd)) != net:
                return "a source or drain not on the tie net"
    return None


def poly(geometry, promise, box, net):
    """A resistor body over the box with both heads on the tie net."""
    regions = geometry.regions
    if not _covers(regions["poly"] & regions["res"], box):
        return "no resistor body (poly under poly.rs) over the whole box"
    heads = geometry.conductor_region("polyc").interacting(_region(box).sized(1))
    if heads.count() != 2:
        return f"{heads.count()} head(s) of poly at the body, 2 expected"
    for head in heads.each():
        if net is None or _net_of(geometry, "polyc", db.Region(head)) != net:
            return "a head not on the tie net"
    return None


def mim(geometry, promise, box, net):
    """capm over met3 across the box, both plates on the tie net."""
    regions = geometry.regions
    if not _covers(regions["capm"], box):
        return "no capm over the whole box"
    if not _covers(regions["met3"], box):
        return "no bottom plate (met3) under the whole box"
    centre = box.center()
    if net is None or geometry.net_at("capm", (centre.x, centre.y)) != net:
        return "the top plate (capm) is not on the tie net"
    if geometry.net_at("met3", (centre.x, centre.y)) != net:
        return "the bottom plate (met3) is not on the tie net"
    return None


RECOGNISERS = {"ptap": ring, "ntap": ring, "mos": mos, "poly": poly, "mim": mim}
