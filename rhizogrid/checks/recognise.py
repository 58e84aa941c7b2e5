"""One recogniser a kind of promise: each looks in a Geometry at the promise's box (nm, already moved
to its instance's place) and returns None when it finds what was promised, or what it found instead.

`net` is the net (Geometry.net_at) of the port that the promise names; None where the port has no
label, which no recogniser takes as a tie.

- ring: one tap polygon whose outer edge is the box, with a hole (closed), all of it under the
  ring's implant (psdm for ptap, nsdm for ntap), an ntap ring inside N-well and a ptap ring outside
  it, licon along each of its four sides (a corner counts for top or bottom), and on the port's net.
- mos: exactly `count` gates (poly over diffusion) in the box, each gate and every source and drain
  beside it on the tie net.
- poly: a resistor body (poly under poly.rs) over the whole box and two heads at its ends, each on
  the tie net.
- mim: capm over the whole box and met3 under it, top plate (capm) and bottom plate (met3) on the
  tie net.
"""
import klayout.db as db

from .geometry import inside_point


def _region(box):
    return db.Region(box)


def _covers(region, box):
    return (_region(box) - region).is_empty()


def _net_of(geo, conductor, region):
    p = inside_point(region)
    return None if p is None else geo.net_at(conductor, p)


def ring(geo, promise, box, net):
    kind = promise["kind"]
    r = geo.regions
    in_box = (r["tap"] & _region(box)).merged()
    taps = [p for p in in_box.each() if p.bbox() == box]
    if not taps:
        return f"no tap loop whose outer edge is the box ({in_box.count()} piece(s) of tap in it)"
    loop = db.Region(taps[0])
    if taps[0].holes() < 1:
        return "the tap is not closed: it has a gap"
    implant, other = ("psdm", "nsdm") if kind == "ptap" else ("nsdm", "psdm")
    if not (loop - r[implant]).is_empty():
        wrong = not (loop & r[other]).is_empty()
        return f"tap not all under {implant}" + (f" (under {other}: the other kind of tap)" if wrong else "")
    if kind == "ntap" and not (loop - r["nwell"]).is_empty():
        return "an ntap ring outside N-well"
    if kind == "ptap" and not (loop & r["nwell"]).is_empty():
        return "a ptap ring in N-well"
    # the side bands run from the outer edge to the largest hole (the room the ring guards)
    hole = max((db.Polygon(list(taps[0].each_point_hole(i))).bbox() for i in range(taps[0].holes())),
               key=lambda b: b.area())
    # the corners count for the top and bottom sides only, so a side's contacts are along it
    sides = {"left": db.Box(box.left, hole.bottom, hole.left, hole.top),
             "right": db.Box(hole.right, hole.bottom, box.right, hole.top),
             "bottom": db.Box(box.left, box.bottom, box.right, hole.bottom),
             "top": db.Box(box.left, hole.top, box.right, box.top)}
    bare = [s for s, b in sides.items() if (r["licon1"] & loop & _region(b)).is_empty()]
    if bare:
        return f"no contact on its {', '.join(bare)} side"
    found = _net_of(geo, "tap", loop)
    if net is None or found != net:
        return "the tap is not on the port's net"
    return None


def mos(geo, promise, box, net):
    inside = geo.regions["gate"].interacting(_region(box))
    if inside.count() != promise["count"]:
        return f"{inside.count()} gate(s) over diffusion in its box, {promise['count']} promised"
    for gate in inside.each():
        g = db.Region(gate)
        if _net_of(geo, "polyc", g) != net or net is None:
            return "a gate not on the tie net (floating or on another net)"
        beside = geo.conductor_region("sd").interacting(g.sized(1))
        if beside.count() == 0:
            return "a gate with no source or drain beside it"
        for sd in beside.each():
            if _net_of(geo, "sd", db.Region(sd)) != net:
                return "a source or drain not on the tie net"
    return None


def poly(geo, promise, box, net):
    r = geo.regions
    if not _covers(r["poly"] & r["res"], box):
        return "no resistor body (poly under poly.rs) over the whole box"
    heads = geo.conductor_region("polyc").interacting(_region(box).sized(1))
    if heads.count() != 2:
        return f"{heads.count()} head(s) of poly at the body, 2 expected"
    for head in heads.each():
        if net is None or _net_of(geo, "polyc", db.Region(head)) != net:
            return "a head not on the tie net"
    return None


def mim(geo, promise, box, net):
    r = geo.regions
    if not _covers(r["capm"], box):
        return "no capm over the whole box"
    if not _covers(r["met3"], box):
        return "no bottom plate (met3) under the whole box"
    c = box.center()
    if net is None or geo.net_at("capm", (c.x, c.y)) != net:
        return "the top plate (capm) is not on the tie net"
    if geo.net_at("met3", (c.x, c.y)) != net:
        return "the bottom plate (met3) is not on the tie net"
    return None


RECOGNISERS = {"ptap": ring, "ntap": ring, "mos": mos, "poly": poly, "mim": mim}
