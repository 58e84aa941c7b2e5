"""A layout flattened, its layers as regions and its conductors joined into nets, for the promises rule.

Conductors, joined as the kit joins them: diffusion split by poly into sources and drains (so a
gate does not join its own source and drain), tap, poly with the resistor bodies (poly.rs) cut out
(so a resistor's two heads are two nets), li1, met1 to met4 and the MiM's top plate (capm); licon,
mcon and via to via3 between them, where a via3 over capm lands on the top plate and not on the
met3 under it. Layers from the sky130A layer map (rhizogrid.layout.tech.sky130a.layers).
"""
from pathlib import Path

import klayout.db as db

from ..layout.tech.sky130a.layers import gds

METALS = ("li1", "met1", "met2", "met3", "met4")
DRAWN = ("nwell", "diff", "tap", "poly", "licon1", "psdm", "nsdm", "mcon", "via", "via2", "via3",
         "capm") + METALS


class GeometryError(ValueError):
    pass


class Geometry:
    """A GDS cell, flattened: `regions` by layer name (nm), nets through `net_at`."""

    def __init__(self, path, cell):
        path = Path(path)
        if not path.is_file():
            raise GeometryError(f"{path}: no such GDS file")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as exc:
            raise GeometryError(f"{path}: not a GDS file KLayout reads ({exc})") from None
        top = self.layout.cell(cell)
        if top is None:
            raise GeometryError(f"{path}: no cell {cell!r}")
        # what the hierarchy holds is read before flattening: the top's placements and each cell's
        # own labels (a port of an instance is its cell's label, moved)
        self.placements = [(inst.cell.name, inst.dcplx_trans) for inst in top.each_inst()]
        self.labels = {c.name: _texts(self.layout, c) for c in self.layout.each_cell()}
        top.flatten(-1, True)
        self.top = top
        self.regions = {n: db.Region(top.begin_shapes_rec(self.layout.layer(*gds(n))))
                        for n in DRAWN}
        self.regions["res"] = db.Region(top.begin_shapes_rec(self.layout.layer(*gds("poly", "res"))))
        # every gate, once: each MOS dummy's recogniser picks those in its box
        self.regions["gate"] = (self.regions["poly"] & self.regions["diff"]).merged()
        self._connect()

    def _connect(self):
        r = self.regions
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.l2n = l2n
        self.conductors = {}
        derived = {"sd": r["diff"] - r["poly"], "polyc": r["poly"] - r["res"],
                   "via3c": r["via3"] & r["capm"], "via3m": r["via3"] - r["capm"]}
        plain = {n: r[n] for n in ("tap", "capm", "licon1", "mcon", "via", "via2") + METALS}
        self.flat = {**plain, **derived}
        for name, region in self.flat.items():
            index = self.layout.layer()
            self.top.shapes(index).insert(region)
            self.conductors[name] = l2n.make_polygon_layer(index, name)
        c = self.conductors
        for name in c:
            l2n.connect(c[name])
        for lower in ("sd", "tap", "polyc", "li1"):
            l2n.connect(c["licon1"], c[lower])
        for cut, lo, hi in (("mcon", "li1", "met1"), ("via", "met1", "met2"),
                            ("via2", "met2", "met3"), ("via3m", "met3", "met4"),
                            ("via3c", "capm", "met4")):
            l2n.connect(c[cut], c[lo])
            l2n.connect(c[cut], c[hi])
        l2n.extract_netlist()

    def conductor_region(self, name):
        """A conductor as drawn (a derived one too: sd, polyc), flat, nm."""
        return self.flat[name]

    def net_at(self, conductor, point):
        """The net (its cluster id) of the conductor's shape at point (nm), or None where it has none."""
        net = self.l2n.probe_net(self.conductors[conductor], db.Point(*point))
        return None if net is None else net.cluster_id


def _texts(layout, top):
    """{text: [(metal, (x, y) nm in this cell)]} of every label on a metal's label purpose."""
    out = {}
    for metal in METALS:
        index = layout.layer(*gds(metal, "label"))
        it = top.begin_shapes_rec(index)
        while not it.at_end():
            shape = it.shape()
            if shape.is_text():
                p = it.trans() * shape.text.trans.disp
                out.setdefault(shape.text.string, []).append((metal, (p.x, p.y)))
            it.next()
    return out


def inside_point(region):
    """A point (nm) inside the first polygon of region."""
    for poly in region.each():
        for trap in db.Region(poly).decompose_trapezoids_to_region().each():
            return trap.bbox().center().x, trap.bbox().center().y
    return None
