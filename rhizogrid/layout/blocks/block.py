"""A block: primitives placed as GDS subcells by their bounding boxes, one cell for each set of
parameters. A net leaves a primitive's pin by an access, a via stack on the pin's metal and a stub
along a grid track out past the primitive's halo, and between accesses runs on the block grid with a
via wherever the metal changes. Ports are labelled on metal in the top cell, and every tap of the
substrate is on the block's one substrate net. A block drawn before may be placed in another, read back
from its GDS and promise file.
"""
import math
import os
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ...checks.geometry import Geometry
from .. import Design, Instance, Pin, Rect
from .. import promises as promise_file
from ..export import Writer, placed, rect_box
from ..prims import capmim, diffpair, mirror, resarray, ring, row
from ..prims.emit import command_line, write as write_views
from ..prims.shapes import pin as draw_pin
from ..tech.sky130a import grids, rules as R
from ..tech.sky130a.layers import gds as gds_layer
from ..tech.sky130a.templates import BLOCK_METALS, CUT_ABOVE, between, block_via

P = R.BLOCK_PITCH
EXT = R.BLOCK_EXTENSION
HORIZONTAL = {"left", "right"}
SIDES = ("left", "right", "bottom", "top")
# GDS: mirror about x, then rotate
TRANSFORMS = {"R0": (0, False), "R180": (180, False), "MX": (0, True), "MY": (180, True)}


class BlockError(ValueError):
    pass


def _resarray(params, command):
    array = resarray.spec(params)
    design, segments, promised = resarray.build(array)
    return design, array.ports, resarray.netlist(array, segments, command), promised


def _capmim(params, command):
    array = capmim.spec(params)
    design, units, promised = capmim.build(array)
    return design, array.ports(), capmim.netlist(array, units, command), promised


def _row(prim):
    module = {"diffpair": diffpair, "mirror": mirror, "row": row}[prim]

    def draw(params, command):
        spec = module.spec(params)
        design, devices, promised = row.build(spec)
        return design, spec.ports, row.netlist(spec, devices, command), promised
    return draw


DRAW = {"resarray": _resarray, "capmim": _capmim, **{prim: _row(prim) for prim in ("diffpair", "mirror", "row")}}


@dataclass
class Cell:
    """A primitive drawn once for the block."""
    name: str
    prim: str
    params: dict
    design: object
    ports: list
    netlist: str
    promised: dict
    geometry: object = field(default=None, repr=False)     # its nets, on first use

    def shapes(self, layer):
        """Boxes (nm, the cell's own frame) of every drawn shape on a layer."""
        return list(_drawn(self.design, layer))

    def region(self, layer):
        return db.Region(self.shapes(layer))

    def box(self):
        return ring.design_box(self.design)

    def pins(self, port):
        return [(obj.layer[0], rect_box(obj)) for _, obj in self.design.items()
                if isinstance(obj, Pin) and obj.netname == port]

    def others(self, layer, pin_layer, point):
        """The cell's shapes on a layer that are not on the net of its pin metal at point (nm)."""
        if self.geometry is None:
            # the promises rule's nets, where via3 on capm reaches the top plate alone
            with tempfile.TemporaryDirectory() as folder:
                path = Path(folder) / f"{self.name}.gds"
                Writer().write(self.design, self.name, path)
                self.geometry = Geometry(path, self.name)
        return _others(self.geometry, layer, pin_layer, point)

    def define(self, writer):
        writer.define(self.name, self.design)

    def views(self, prims_dir):
        """Its GDS, subcircuit and promise file; returns the promise file's path."""
        return write_views(self.design, self.name, self.prim, self.params, self.ports, self.netlist,
                           self.promised, prims_dir)["json"]


class SubBlock:
    """A block drawn before, placed in another from its GDS and promise file. Its shapes are read
    flat, its pins are the labelled pin shapes of its top cell, and the file it is written into
    takes its cells whole."""

    prim = "block"

    def __init__(self, name, gds, promises):
        self.gds, self.promises = Path(gds), Path(promises)
        for path, what in ((self.gds, "GDS"), (self.promises, "promise file")):
            if not path.is_file():
                raise BlockError(f"{path}: no such {what}; draw the block {name} first")
        try:
            data = promise_file.read_any(self.promises)
        except promise_file.PromiseError as exc:
            raise BlockError(str(exc)) from None
        if "instances" not in data or data["cell"] != name:
            raise BlockError(f"{self.promises}: not the promise file of the block {name}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(self.gds))
        except RuntimeError as exc:
            raise BlockError(f"{self.gds}: not a GDS file KLayout reads ({exc})") from None
        self.top = self.layout.cell(name)
        if self.top is None:
            raise BlockError(f"{self.gds}: no cell {name}")
        self.name, self.ports, self.promised = name, list(data["ports"]), data["promises"]
        self.params = {"gds": str(self.gds)}
        self.netlist = None
        self.geometry = None
        self._regions = {}

    def region(self, layer):
        """Every shape on a layer, its subcells' included, flat, nm."""
        if layer not in self._regions:
            index = self.layout.find_layer(*gds_layer(layer))
            self._regions[layer] = db.Region() if index is None else \
                db.Region(self.top.begin_shapes_rec(index))
        return self._regions[layer]

    def shapes(self, layer):
        return [polygon.bbox() for polygon in self.region(layer).each()]

    def box(self):
        return self.top.bbox()

    def pins(self, port):
        """(metal, box) of each pin shape of the top cell under a label of port."""
        out = []
        for metal in BLOCK_METALS:
            labels = self.layout.find_layer(*gds_layer(metal, "label"))
            pins = self.layout.find_layer(*gds_layer(metal, "pin"))
            if labels is None or pins is None:
                continue
            points = [shape.text.trans.disp for shape in self.top.shapes(labels).each(db.Shapes.STexts)
                      if shape.text.string == port]
            out += [(metal, shape.bbox()) for shape in self.top.shapes(pins).each()
                    if any(shape.bbox().contains(point) for point in points)]
        return out

    def others(self, layer, pin_layer, point):
        if self.geometry is None:
            self.geometry = Geometry(self.gds, self.name)
        return _others(self.geometry, layer, pin_layer, point)

    def define(self, writer):
        writer.merge(self.layout, self.name)

    def views(self, prims_dir):
        """Nothing to write, since the block drew its own; returns its promise file's path."""
        return self.promises


@dataclass
class Placed:
    name: str
    cell: Cell
    transform: str
    origin: tuple
    nets: dict

    @property
    def trans(self):
        rotation, mirror = TRANSFORMS[self.transform]
        return db.Trans(rotation // 90, mirror, *self.origin)

    @property
    def box(self):
        return self.cell.box().transformed(self.trans)

    def region(self, layer):
        return self.cell.region(layer).transformed(self.trans)


@dataclass(frozen=True)
class Access:
    """Where a net's stub meets the grid: (m, n), on the stub's metal."""
    mn: tuple
    layer: str


@dataclass
class Block:
    name: str
    substrate: str
    design: object = field(init=False)
    cells: dict = field(default_factory=dict)
    instances: dict = field(default_factory=dict)
    ports: list = field(default_factory=list)
    rings: list = field(default_factory=list)
    drawn: dict = field(default_factory=dict)      # net -> layer -> the block's own shapes on it
    wires: dict = field(default_factory=dict)      # net -> metal -> its stubs and routes alone

    def __post_init__(self):
        self.design = Design(name=self.name, libname="rhizogrid")
        self.grids = grids.block()

    # ------------------------------------------------------------ placing

    def cell(self, prim, params, command=None, netlist=None):
        """The primitive's cell, drawn on first use; one name holds one set of parameters. netlist: its
        subcircuit where the block's source gives one (the op-amp's groups), else the primitive's."""
        name = params["name"]
        if name in self.cells:
            known = self.cells[name]
            if (known.prim, known.params) != (prim, params):
                raise BlockError(f"cell {name} is asked for with two sets of parameters; name each its own")
            return known
        if prim not in DRAW:
            raise BlockError(f"a block places {', '.join(DRAW)}, not {prim}")
        design, ports, own, promised = DRAW[prim](params, command_line(prim, params, command))
        self.cells[name] = Cell(name, prim, params, design, list(ports), netlist or own, promised)
        return self.cells[name]

    def subblock(self, name, gds, promises):
        """A block drawn before, from its GDS and promise file, as a cell of this one."""
        if name in self.cells:
            known = self.cells[name]
            if not isinstance(known, SubBlock) or (known.gds, known.promises) != (Path(gds), Path(promises)):
                raise BlockError(f"cell {name} is asked for twice, from different sources")
            return known
        self.cells[name] = SubBlock(name, gds, promises)
        return self.cells[name]

    def place(self, name, cell, nets, transform="R0", at=None, beside=None, gap=0, align="centre"):
        """Place a cell at origin `at` (nm), or with its box `gap` nm beside another instance's:
        beside = (instance, side), aligned on the other axis by 'centre', 'low' or 'high'."""
        if name in self.instances:
            raise BlockError(f"instance {name} is placed twice")
        if transform not in TRANSFORMS:
            raise BlockError(f"transform {transform} is not one of {', '.join(TRANSFORMS)}")
        unnamed = [port for port in cell.ports if port not in nets]
        unknown = [port for port in nets if port not in cell.ports]
        if unnamed or unknown:
            raise BlockError(f"instance {name}: " + (f"no net for port {', '.join(unnamed)}" if unnamed
                                                     else f"{', '.join(unknown)} is not a port of {cell.name}"))
        # one substrate net: a second would short to it through the substrate
        for promise in cell.promised["rings"]:
            if promise["kind"] == "ptap" and nets[promise["net"]] != self.substrate:
                raise BlockError(f"instance {name}: its ptap ring taps the substrate on {nets[promise['net']]}, "
                                 f"and the block's substrate net is {self.substrate}")
        instance = Placed(name, cell, transform, (0, 0), dict(nets))
        if beside is not None:
            instance.origin = self._beside(instance.box, *beside, gap, align)
        elif at is not None:
            R.check_grid(*at)
            instance.origin = tuple(int(v) for v in at)
        else:
            raise BlockError(f"instance {name}: give it a place (at) or a neighbour (beside)")
        self.instances[name] = instance
        self.design.append(Instance(xy=list(instance.origin), libname="rhizogrid", cellname=cell.name,
                                    transform=transform, name=name))
        return instance

    def _beside(self, box, other, side, gap, align):
        """The origin that puts a box of origin (0, 0) beside another instance's box."""
        if side not in SIDES:
            raise BlockError(f"side {side} is not one of {', '.join(SIDES)}")
        near = self.instances[other].box
        along = {"left": near.left - gap - box.right, "right": near.right + gap - box.left,
                 "bottom": near.bottom - gap - box.top, "top": near.top + gap - box.bottom}[side]
        low, high, size = ((near.bottom, near.top, (box.bottom, box.top)) if side in HORIZONTAL
                           else (near.left, near.right, (box.left, box.right)))
        across = {"low": low - size[0], "high": high - size[1],
                  "centre": (low + high) / 2 - (size[0] + size[1]) / 2}[align]
        along, across = R.snap(along), R.snap(across)
        return (along, across) if side in HORIZONTAL else (across, along)

    # ------------------------------------------------------------ shapes

    def box(self):
        """Bounding box of everything placed and drawn so far, nm."""
        box = ring.design_box(self.design)
        for instance in self.instances.values():
            box += instance.box
        return box

    def metal(self, layer):
        """The block's drawn shapes on a layer, its instances' included, merged, nm."""
        region = db.Region(list(_drawn(self.design, layer)))
        for instance in self.instances.values():
            region += instance.region(layer)
        return region.merged()

    def _mark(self, net, layer, box, wire=False):
        for store in (self.drawn, self.wires) if wire else (self.drawn,):
            layers = store.setdefault(net, {})
            layers[layer] = layers.get(layer, db.Region()) + db.Region(box)

    def foreign(self, net, layer):
        """The block's own shapes on a layer that are on nets other than `net`."""
        region = db.Region()
        for other, layers in self.drawn.items():
            if other != net and layer in layers:
                region += layers[layer]
        return region

    def _rect(self, layer, box, net):
        R.check_grid(box.left, box.bottom, box.right, box.top)
        self.design.append(Rect(xy=[[box.left, box.bottom], [box.right, box.top]], layer=[layer, "drawing"]))
        self._mark(net, layer, box, wire=True)

    def _via(self, low, high, x, y, net):
        via = block_via(low, high).generate(params={})
        via.xy = [x, y]
        self.design.append(via)
        for element in via.native_elements.values():
            self._mark(net, element.layer[0], rect_box(element).transformed(placed(via)))

    def _stack(self, one, other, x, y, net):
        """Vias from one metal to another at (x, y)."""
        for metal in (one, other):
            if metal not in BLOCK_METALS:
                raise BlockError(f"a block reaches {metal}; its vias join met1 to met4")
        if one != other:
            self._via(one, other, x, y, net)

    # ------------------------------------------------------------ access and routes

    def _first_pin(self, instance, port):
        """(metal, box in the cell's own frame) of an instance's first pin of a port."""
        part = self.instances[instance]
        pins = part.cell.pins(port)
        if not pins:
            raise BlockError(f"{part.cell.name} has no pin {port}")
        return pins[0]

    def conductor(self, instance, port):
        """(metal, box) of a port: its pin's box, or the drawn shape on the pin's metal that holds it."""
        part = self.instances[instance]
        layer, pin_box = self._first_pin(instance, port)
        holders = [box for box in part.cell.shapes(layer) if box.contains(pin_box.p1) and box.contains(pin_box.p2)]
        box = max(holders, key=lambda holder: holder.area()) if holders else pin_box
        return layer, box.transformed(part.trans)

    def pin(self, instance, port):
        """(metal, box) of an instance's pin of a port, where it is placed."""
        layer, box = self._first_pin(instance, port)
        return layer, box.transformed(self.instances[instance].trans)

    def outer_ring(self, instance):
        """The outer box, where it is placed, of the widest ptap ring that an instance promises on
        the substrate net."""
        part = self.instances[instance]
        boxes = [promised_box(promise) for promise in part.cell.promised["rings"]
                 if promise["kind"] == "ptap" and part.nets[promise["net"]] == self.substrate]
        if not boxes:
            raise BlockError(f"{part.cell.name} promises no ptap ring on the substrate net {self.substrate}")
        return max(boxes, key=lambda box: box.area()).transformed(part.trans)

    def strap(self, net, layer, box):
        """A plain shape of a net, such as met1 between two rings."""
        self._rect(layer, box, net)

    def access(self, net, instance, port, side, near=None):
        """A via stack on the port's conductor and a stub along a grid track, out past the instance's
        halo on `side`; returns where it meets the grid. near: the track (n for left or right, m for
        bottom or top) to take when it is free, else the nearest free one."""
        part = self.instances[instance]
        if port not in part.nets:
            raise BlockError(f"{part.cell.name} has no port {port}")
        if part.nets[port] != net:
            raise BlockError(f"{instance}.{port} is on {part.nets[port]}, not {net}")
        layer, box = self.conductor(instance, port)
        stub = "met2" if side in HORIZONTAL else "met3"
        pin_layer, pin_box = part.cell.pins(port)[0]
        centre = (pin_box.center().x, pin_box.center().y)
        # clear of all the instance's metal where a track allows, else of its other nets'
        avoids = [part.region(stub), part.cell.others(stub, pin_layer, centre).transformed(part.trans)]
        cuts = {cut: part.region(cut) for cut in R.BLOCK_CUTS}
        return self.reach(layer, box, side, part.box, avoids, cuts, near, net=net)

    def reach(self, layer, box, side, keep, avoids=(), cuts=None, near=None, halo=R.BLOCK_HALO, net=None):
        """The access of `net` from a conductor (metal, box) out past `keep` grown by `halo`: on the
        first track whose stub and via keep their spacings from the first of `avoids` that allows
        one, and whose cuts keep theirs from `cuts` ({cut layer: region}). Every track keeps clear of
        the block's own shapes on other nets."""
        if side not in SIDES:
            raise BlockError(f"side {side} is not one of {', '.join(SIDES)}")
        horizontal = side in HORIZONTAL
        stub = "met2" if horizontal else "met3"
        space = R.BLOCK_SPACE[stub]
        # outer end on the grid
        end = {"left": math.floor((keep.left - halo) / P), "right": math.ceil((keep.right + halo) / P),
               "bottom": math.floor((keep.bottom - halo) / P), "top": math.ceil((keep.top + halo) / P)}[side]
        low, high = (box.bottom, box.top) if horizontal else (box.left, box.right)
        start = (box.right if side == "right" else box.left) if horizontal else (box.top if side == "top" else box.bottom)
        width = (box.width() if horizontal else box.height())
        # via a half pad inside the conductor
        inward = {"right": -1, "left": 1, "top": -1, "bottom": 1}[side]
        along = R.snap(start + inward * EXT) if width >= 2 * EXT else R.snap((start + start + inward * width) / 2)
        target = near if near is not None else (low + high) / 2 / P
        tracks = sorted(range(math.floor(low / P) - 2, math.ceil(high / P) + 3), key=lambda k: (abs(k - target), k))
        stacked = [CUT_ABOVE[metal] for metal in between(layer, stub)[:-1]]
        foreign = self.foreign(net, stub)
        pads = {metal: self.foreign(net, metal) for metal in between(layer, stub)[:-1]}
        cuts = {cut: (cuts or {}).get(cut, db.Region()) + self.foreign(net, cut) for cut in R.BLOCK_CUTS}
        for avoid in [avoid + foreign for avoid in avoids] or [foreign]:
            for k in tracks:
                # via, jog to the track, run to the end
                across = min(max(k * P, low + EXT), high - EXT) if high - low >= 2 * EXT else R.snap((low + high) / 2)
                x, y = (along, across) if horizontal else (across, along)
                pad = db.Region(db.Box(x - EXT, y - EXT, x + EXT, y + EXT))
                pieces = [_segment(horizontal, along, across, along, k * P),
                          _segment(horizontal, along, k * P, end * P, k * P)]
                clear = all((avoid & piece.sized(space)).is_empty() for piece in pieces + [pad])
                clear = clear and all((region & pad.sized(R.BLOCK_SPACE.get(metal, R.M1_SPACE))).is_empty()
                                      for metal, region in pads.items())
                for cut in stacked:
                    size = R.BLOCK_CUTS[cut] // 2 + R.CUT_SPACE[cut]
                    clear = clear and (cuts[cut] & db.Region(db.Box(x - size, y - size, x + size, y + size))).is_empty()
                if clear:
                    self._stack(layer, stub, x, y, net)
                    for piece in pieces:
                        if not piece.is_empty():
                            self._rect(stub, piece.bbox(), net)
                    return Access((end, k) if horizontal else (k, end), stub)
        raise BlockError(f"no free track from {layer} at {box} to the {side}")

    def route(self, net, *points, upper=False):
        """Wires between grid points or accesses: rows on met2 (met4 when upper), columns on met3,
        and a via at each point where two of the net's metals meet, its earlier wires included."""
        if len(points) < 2:
            raise BlockError(f"a route of {net} needs two points")
        mns = [tuple(point.mn) if isinstance(point, Access) else tuple(point) for point in points]
        row = "met4" if upper else "met2"
        layers = []
        for (m0, n0), (m1, n1) in zip(mns, mns[1:]):
            if (m0, n0) == (m1, n1):
                layers.append(None)
            elif n0 == n1:
                layers.append(row)
            elif m0 == m1:
                layers.append("met3")
            else:
                raise BlockError(f"route of {net}: ({m0}, {n0}) to ({m1}, {n1}) is not along one grid line")
        meeting = {mn: set() for mn in mns}
        for (p0, p1), layer in zip(zip(mns, mns[1:]), layers):
            if layer:
                self.design.route(grid=self.grids[layer if layer != "met3" else row], mn=[list(p0), list(p1)])
                self._mark(net, layer, _wire(p0, p1), wire=True)
                meeting[p0].add(layer)
                meeting[p1].add(layer)
        for point in points:
            if isinstance(point, Access):
                meeting[tuple(point.mn)].add(point.layer)
        for mn, metals in meeting.items():
            if metals == {"met2", "met4"}:
                raise BlockError(f"route of {net}: met2 and met4 meet at {mn} without met3")
            # and the net's earlier wires
            x, y = mn[0] * P, mn[1] * P
            probe = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
            for metal, region in self.wires.get(net, {}).items():
                if not region.interacting(probe).is_empty():
                    metals.add(metal)
            if len(metals) > 1:
                ordered = sorted(metals, key=["met2", "met3", "met4"].index)
                self._stack(ordered[0], ordered[-1], x, y, net)

    # ------------------------------------------------------------ pins and ties

    def port(self, net, layer, mn=None, box=None):
        """The block's pin of a port, on metal already drawn: at a grid point, or over a box (nm)."""
        if net in self.ports:
            raise BlockError(f"port {net} is named twice")
        if box is None:
            x, y = mn[0] * P, mn[1] * P
            half = R.BLOCK_WIRE // 2
            box = db.Box(x - half, y - half, x + half, y + half)
        if not (db.Region(box) - self.metal(layer)).is_empty():
            raise BlockError(f"the pin of {net} at {box} is not on drawn {layer}")
        draw_pin(self.design, box.left, box.bottom, box.right, box.top, layer, net)
        self.ports.append(net)

    def guard(self, kind="ptap", net=None, around=None, port=False):
        """A guard ring around some instances, or around everything placed and drawn, whose ring
        then carries the substrate's port; returns the ring's outer box. A ptap ring is on the
        substrate net, an ntap ring on `net` in an N-well loop of its own. port: the ring's pin is
        the block's port of its net."""
        net = net or self.substrate
        if kind == "ptap" and net != self.substrate:
            raise BlockError(f"a ptap ring taps the substrate, which is {self.substrate}, not {net}")
        if kind == "ntap" and net == self.substrate:
            raise BlockError(f"an ntap ring on the substrate net {net} would short the N-well to it")
        if kind not in ("ptap", "ntap"):
            raise BlockError(f"a guard ring is ptap or ntap, not {kind}")
        port = port or around is None
        if port and net in self.ports:
            raise BlockError(f"port {net} is named twice")
        if around is None:
            if kind != "ptap":
                raise BlockError(f"a block's own guard ring is a ptap ring on {self.substrate}, not {kind}")
            box = self.box()
        else:
            unknown = [name for name in around if name not in self.instances]
            if unknown or not around:
                raise BlockError(f"a guard ring goes around placed instances; {', '.join(unknown) or 'none'} given")
            box = db.Box()
            for name in around:
                box += self.instances[name].box
        # a block's own ring is ptap, so wells matter only around chosen instances
        wells = kind == "ntap" and any(not self.instances[name].region("nwell").is_empty() for name in around)
        gap = ring.guard_gap(kind, wells)
        grown = box.enlarged(gap, gap)
        promise = ring.guard(self.design, kind, net, [R.snap(grown.left), R.snap(grown.bottom),
                                                      R.snap(grown.right), R.snap(grown.top)],
                             tag=f"guard{len(self.rings)}_")
        self.rings.append(promise)
        outer = promised_box(promise)
        for side in SIDES:
            self._mark(net, "met1", strip(outer, side))
        if port:
            self.ports.append(net)
        return outer

    # ------------------------------------------------------------ views

    def write(self, prims_dir, out_dir):
        """The primitives' views into prims_dir; the block's GDS and promise file into out_dir."""
        prims_dir, out_dir = Path(prims_dir), Path(out_dir)
        out_dir.mkdir(parents=True, exist_ok=True)
        promises = {name: cell.views(prims_dir) for name, cell in self.cells.items()}
        writer = Writer()
        for cell in self.cells.values():
            cell.define(writer)
        gds = out_dir / f"{self.name}.gds"
        writer.write(self.design, self.name, gds)
        instances = []
        for instance in self.instances.values():
            rotation, mirror = TRANSFORMS[instance.transform]
            instances.append(dict(
                name=instance.name, cell=instance.cell.name,
                promises=os.path.relpath(promises[instance.cell.name], out_dir),
                x_um=instance.origin[0] / 1000, y_um=instance.origin[1] / 1000, rot=rotation, mirror=mirror,
                nets=instance.nets))
        json_path = promise_file.write(out_dir / f"{self.name}.json", dict(
            cell=self.name, ports=list(self.ports), instances=instances,
            promises=dict(dummies=[], rings=self.rings)))
        return {"gds": gds, "json": json_path}


def _others(geometry, layer, pin_layer, point):
    """A layer's conductor less the net of the pin metal at point (nm), from a flat geometry."""
    region = geometry.conductor_region(layer)
    net = geometry.l2n.probe_net(geometry.conductors[pin_layer], db.Point(*point))
    return region if net is None else region - geometry.l2n.shapes_of_net(net, geometry.conductors[layer], True)


def promised_box(promise):
    """A promise's box, nm, from its box_um."""
    return db.Box(*(round(v * 1000) for v in promise["box_um"]))


def strip(ring_box, side):
    """The box of a guard ring's strip on one side, from the ring's outer box."""
    x0, y0, x1, y1 = ring_box.left, ring_box.bottom, ring_box.right, ring_box.top
    width = R.TAP_W
    return {"top": db.Box(x0, y1 - width, x1, y1), "bottom": db.Box(x0, y0, x1, y0 + width),
            "left": db.Box(x0, y0, x0 + width, y1), "right": db.Box(x1 - width, y0, x1, y1)}[side]


def corner(start, end):
    """The grid point where a route from one access turns toward another; none on one line."""
    if start.mn[0] == end.mn[0] or start.mn[1] == end.mn[1]:
        return []
    return [(start.mn[0], end.mn[1])] if start.layer == "met3" else [(end.mn[0], start.mn[1])]


def _drawn(design, layer):
    """Boxes (nm) of a design's drawn shapes on a layer, its templates' included."""
    for _, obj in design.items():
        if isinstance(obj, Rect) and list(obj.layer) == [layer, "drawing"]:
            yield rect_box(obj)
        for element in getattr(obj, "native_elements", {}).values():
            if list(element.layer) == [layer, "drawing"]:
                yield rect_box(element).transformed(placed(obj))


def _wire(p0, p1):
    """The box of a route's wire between two grid points."""
    (m0, n0), (m1, n1) = sorted([p0, p1])
    half = R.BLOCK_WIRE // 2
    if n0 == n1:
        return db.Box(m0 * P - EXT, n0 * P - half, m1 * P + EXT, n0 * P + half)
    return db.Box(m0 * P - half, n0 * P - EXT, m0 * P + half, n1 * P + EXT)


def _segment(horizontal, along0, across0, along1, across1):
    """A stub's wire from one centre point to another, each given (along, across) the access's
    direction; ends past the points by a half pad."""
    (x0, y0), (x1, y1) = ((along0, across0), (along1, across1)) if horizontal else \
        ((across0, along0), (across1, along1))
    half = R.BLOCK_WIRE // 2
    if (x0, y0) == (x1, y1):
        return db.Region()
    if y0 == y1:
        return db.Region(db.Box(min(x0, x1) - EXT, y0 - half, max(x0, x1) + EXT, y0 + half))
    return db.Region(db.Box(x0 - half, min(y0, y1) - EXT, x0 + half, max(y0, y1) + EXT))
