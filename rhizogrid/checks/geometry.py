"""A layout flattened into regions by layer, with its conductors joined into nets, for the promises
rule. Diffusion is split by poly into sources and drains, and poly loses its resistor bodies (poly.rs),
so that no gate or resistor joins its own terminals. A via3 over capm lands on the MiM's top plate, not
on the met3 under it."""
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

        # Placements at every depth and each cell's own labels are read before flattening removes the
        # hierarchy. An instance's port is its cell's label, moved.
        self.placements = list(_placements(top, db.DCplxTrans()))
        self.labels = {each.name: _texts(self.layout, each) for each in self.layout.each_cell()}
        top.flatten(-1, True)
        self.top = top

        # drawn layers and gates
        self.regions = {name: db.Region(top.begin_shapes_rec(self.layout.layer(*gds(name))))
                        for name in DRAWN}
        self.regions["res"] = db.Region(top.begin_shapes_rec(self.layout.layer(*gds("poly", "res"))))
        self.regions["gate"] = (self.regions["poly"] & self.regions["diff"]).merged()
        self._connect()

    def _connect(self):
        regions = self.regions
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.l2n = l2n

        # conductor layers
        plain = {name: regions[name]
                 for name in ("tap", "capm", "licon1", "mcon", "via", "via2") + METALS}
        derived = {"sd": regions["diff"] - regions["poly"], "polyc": regions["poly"] - regions["res"],
                   "via3c": regions["via3"] & regions["capm"],
                   "via3m": regions["via3"] - regions["capm"]}
        self.flat = {**plain, **derived}
        self.conductors = {}
        for name, region in self.flat.items():
            index = self.layout.layer()
            self.top.shapes(index).insert(region)
            self.conductors[name] = l2n.make_polygon_layer(index, name)

        # connectivity
        conductors = self.conductors
        for name in conductors:
            l2n.connect(conductors[name])
        for lower in ("sd", "tap", "polyc", "li1"):
            l2n.connect(conductors["licon1"], conductors[lower])
        for cut, lower, upper in (("mcon", "li1", "met1"), ("via", "met1", "met2"),
                                  ("via2", "met2", "met3"), ("via3m", "met3", "met4"),
                                  ("via3c", "capm", "met4")):
            l2n.connect(conductors[cut], conductors[lower])
            l2n.connect(conductors[cut], conductors[upper])
        l2n.extract_netlist()

    def conductor_region(self, name):
        """A conductor as drawn (a derived one too: sd, polyc), flat, nm."""
        return self.flat[name]

    def net_at(self, conductor, point):
        """The net (its cluster id) of the conductor's shape at point (nm), or None where it has none."""
        net = self.l2n.probe_net(self.conductors[conductor], db.Point(*point))
        return None if net is None else net.cluster_id


def _placements(cell, transform):
    """(cell name, transform from the top, um) of every instance below a cell, at any depth."""
    for instance in cell.each_inst():
        moved = transform * instance.dcplx_trans
        yield instance.cell.name, moved
        yield from _placements(instance.cell, moved)


def _texts(layout, cell):
    """{text: [(metal, (x, y) nm in this cell)]} of every label on a metal's label purpose that the cell
    holds itself; a subcell's labels are its own ports, not the cell's."""
    out = {}
    for metal in METALS:
        for shape in cell.shapes(layout.layer(*gds(metal, "label"))).each(db.Shapes.STexts):
            point = shape.text.trans.disp
            out.setdefault(shape.text.string, []).append((metal, (point.x, point.y)))
    return out


def inside_point(region):
    """A point (nm) inside the first polygon of region."""
    for polygon in region.each():
        for trapezoid in db.Region(polygon).decompose_trapezoids_to_region().each():
            return trapezoid.bbox().center().x, trapezoid.bbox().center().y
    return None
