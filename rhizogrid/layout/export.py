"""laygo2 Design -> GDS through klayout.db.

Each VirtualInstance becomes a subcell named after its template and a digest of its parameters, and
each Pin a pin shape and a label in its cell. An Instance places a design defined before as a cell
of its own (a block's primitive), or a block merged whole from its GDS. laygo2 integers are nm, and
the GDS database unit is 1 nm.
"""
import hashlib
import json

import klayout.db as db
import numpy as np

from . import Instance, Pin, Rect, Text, VirtualInstance

from .tech.sky130a.layers import gds

# laygo2 transform -> KLayout simple transformation
_TRANSFORMS = {"R0": db.Trans.R0, "R90": db.Trans.R90, "R180": db.Trans.R180,
               "R270": db.Trans.R270, "MX": db.Trans.M0, "MY": db.Trans.M90}


def subcell_name(template, params):
    """Template name plus a digest of its parameters: equal parameters, equal name."""
    canonical = json.dumps(params or {}, sort_keys=True, default=str)
    return f"{template}_{hashlib.sha1(canonical.encode()).hexdigest()[:10]}"


def rect_box(rect):
    # xy widened by the extensions: laygo2 keeps a routed wire as its centre line and half-width
    xy = np.sort(np.asarray(rect.xy), axis=0)
    dx, dy = getattr(rect, "hextension", 0), getattr(rect, "vextension", 0)  # a Pin has none
    extension = np.array([[-dx, -dy], [dx, dy]])
    (x0, y0), (x1, y1) = (xy + extension).astype(int).tolist()
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"{rect.layer} shape {x0},{y0};{x1},{y1} has no area")
    return db.Box(x0, y0, x1, y1)


def placed(instance):
    """The instance's transformation, as the GDS holds it."""
    x, y = (int(v) for v in instance.xy)
    return db.Trans(_TRANSFORMS[instance.transform], x, y)


class Writer:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self._layers = {}
        self._cells = {}

    def layer(self, name, purpose="drawing"):
        key = (name, purpose)
        if key not in self._layers:
            self._layers[key] = self.layout.layer(*gds(name, purpose))
        return self._layers[key]

    def _subcell(self, instance):
        name = subcell_name(instance.cellname, instance.params)
        if name not in self._cells:
            cell = self.layout.create_cell(name)
            for element in instance.native_elements.values():
                if not isinstance(element, Rect):
                    raise TypeError(f"template {instance.cellname} holds a {type(element).__name__}")
                cell.shapes(self.layer(*element.layer)).insert(rect_box(element))
            self._cells[name] = cell
        return self._cells[name]

    def define(self, name, design):
        """A design as a cell of the file, placed by Instances of that cell name."""
        if name in self._cells:
            raise ValueError(f"cell {name} is defined twice")
        self._cells[name] = self._fill(self.layout.create_cell(name), design)
        return self._cells[name]

    def merge(self, layout, name):
        """A cell of another layout, with its subcells, as a cell of the file. A subcell whose name is
        already here is taken as the same cell, since names carry a digest of the parameters."""
        if name in self._cells:
            raise ValueError(f"cell {name} is defined twice")
        source = layout.cell(name)
        if source is None:
            raise ValueError(f"the layout to merge holds no cell {name}")
        layers = {index: self.layout.layer(layout.get_info(index)) for index in layout.layer_indexes()}
        # leaves first, so that every instance finds its cell
        called = sorted((layout.cell(index) for index in source.called_cells()),
                        key=lambda cell: (cell.hierarchy_levels(), cell.name))
        for cell in called + [source]:
            if cell.name in self._cells:
                continue
            target = self.layout.create_cell(cell.name)
            for index, mapped in layers.items():
                target.shapes(mapped).insert(cell.shapes(index))
            for instance in cell.each_inst():
                array = instance.cell_inst.dup()
                array.cell_index = self._cells[instance.cell.name].cell_index()
                target.insert(array)
            self._cells[cell.name] = target
        return self._cells[name]

    def _fill(self, cell, design):
        for _, obj in design.items():
            if isinstance(obj, VirtualInstance):
                subcell = self._subcell(obj)
                cell.insert(db.CellInstArray(subcell.cell_index(), placed(obj)))
            elif isinstance(obj, Instance):
                if obj.cellname not in self._cells:
                    raise ValueError(f"design {design.name} places {obj.cellname}, which is not defined")
                cell.insert(db.CellInstArray(self._cells[obj.cellname].cell_index(), placed(obj)))
            elif isinstance(obj, Pin):
                # pin shape on the pin purpose, label on the label purpose
                box = rect_box(obj)
                name = obj.layer[0]
                cell.shapes(self.layer(name, "pin")).insert(box)
                cell.shapes(self.layer(name, "label")).insert(
                    db.Text(obj.netname, db.Trans(box.center().x, box.center().y)))
            elif isinstance(obj, Text):
                x, y = (int(v) for v in obj.xy)
                cell.shapes(self.layer(obj.layer[0], "label")).insert(db.Text(obj.text, db.Trans(x, y)))
            elif isinstance(obj, Rect):
                cell.shapes(self.layer(*obj.layer)).insert(rect_box(obj))
            else:
                raise TypeError(f"{type(obj).__name__} in design {design.name} is not exported")
        return cell

    def write(self, design, top_name, path):
        top = self._fill(self.layout.create_cell(top_name), design)
        self.layout.write(str(path))
        return top
