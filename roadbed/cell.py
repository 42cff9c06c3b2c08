# ============================================================================
# cell.py    Layout and subcircuit held together in one object
# ============================================================================
"""The Cell: a klayout.db layout with one top cell and its subcircuit."""

import json
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import tech
from .errors import RoadbedError


RING_FORMAT = "roadbed ring rules 1"


# ----------------------------------------------------------------------------
# Netlist view
# ----------------------------------------------------------------------------

@dataclass
class Device:
    """One kit transistor finger."""
    name: str
    model: str
    nets: tuple     # d g s b
    w: float
    l: float

    def line(self):
        return f"{self.name} {' '.join(self.nets)} {tech.PREFIX}{self.model} w={self.w:g} l={self.l:g}"


@dataclass
class Instance:
    """One copy of an own subcircuit."""
    name: str
    cell: str
    nets: tuple

    def line(self):
        return f"{self.name} {' '.join(self.nets)} {self.cell}"


@dataclass
class Subckt:
    name: str
    ports: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)

    def empty(self):
        return not (self.ports or self.devices or self.instances)

    def text(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [device.line() for device in self.devices]
        lines += [instance.line() for instance in self.instances]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


def _signature(cell):
    """A layout cell's own shapes and instances, to tell equal cells of one name from unequal ones."""
    layout = cell.layout()
    shapes = tuple(sorted((str(layout.get_info(layer)), tuple(sorted(str(shape) for shape in cell.shapes(layer).each())))
                          for layer in layout.layer_indexes() if not cell.shapes(layer).is_empty()))
    instances = tuple(sorted((layout.cell(instance.cell_index).name, str(instance.cell_inst)) for instance in cell.each_inst()))
    return shapes, instances


# ----------------------------------------------------------------------------
# Placement of a child
# ----------------------------------------------------------------------------

class Placement:
    """Where a child landed: maps its boxes and ports into the parent."""

    def __init__(self, child, trans, nets):
        self.child = child
        self.trans = trans
        self.nets = nets

    def box(self, box):
        return box.transformed(self.trans)

    def port(self, name):
        layer, box = self.child.ports[name]
        return layer, self.box(box)


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

class Cell:
    """A drawn cell and the subcircuit of the same circuit."""

    def __init__(self, name):
        if not name or not name.replace("_", "").isalnum():
            raise RoadbedError(f"cell name {name!r} must be letters, digits and underscores")
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU
        self.top = self.layout.create_cell(name)
        self.ports = {}
        self.subckt = Subckt(name)
        self.children = {}
        self.rings = []
        self._copied = {}
        self._count = {"M": 0, "I": 0}

    # Geometry ---------------------------------------------------------------

    def layer(self, name, purpose=None):
        table = {None: tech.LAYERS, "label": tech.LABELS, "pin": tech.PINS}[purpose]
        if name not in table:
            raise RoadbedError(f"unknown layer {name!r}")
        return self.layout.layer(*table[name])

    def rect(self, layer, x0, y0, x1, y1):
        """Draws a rectangle in um; every edge must lie on the 5 nm grid."""
        for value in (x0, y0, x1, y1):
            if not tech.on_grid(value):
                raise RoadbedError(f"coordinate {value} on {layer} is off the 5 nm grid")
        box = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        if box.width() <= 0 or box.height() <= 0:
            raise RoadbedError(f"empty {layer} rectangle {box}")
        self.top.shapes(self.layer(layer)).insert(box)
        return box

    def shapes(self, layer):
        """The merged shapes of one drawing layer, flattened, in um."""
        region = db.Region(self.top.begin_shapes_rec(self.layer(layer)))
        return [polygon.to_dtype(tech.DBU) for polygon in region.merged().each()]

    @property
    def bbox(self):
        return self.top.dbbox()

    # Ports ------------------------------------------------------------------

    def port(self, name, layer, box):
        """Makes a port: a pin shape and a text label on metal, in the top cell."""
        if layer not in ("met1", "met2", "met3", "met4"):
            raise RoadbedError(f"port {name} must be on met1 to met4, not {layer}")
        if name in self.ports:
            raise RoadbedError(f"port {name} is defined twice in {self.name}")
        self.top.shapes(self.layer(layer)).insert(box)
        self.top.shapes(self.layer(layer, "pin")).insert(box)
        self.top.shapes(self.layer(layer, "label")).insert(db.DText(name, db.DTrans(box.center().x, box.center().y)))
        self.ports[name] = (layer, box)
        self.subckt.ports.append(name)

    # Netlist ----------------------------------------------------------------

    def device(self, model, d, g, s, b, w, l):
        """Adds one kit transistor finger to the subcircuit."""
        from .devices import check_device
        check_device(model, w, l)
        self._count["M"] += 1
        self.subckt.devices.append(Device(f"XM{self._count['M']}", model, (d, g, s, b), tech.snap(w), tech.snap(l)))

    def place(self, child, x, y, mirror=False, nets=None):
        """Places a child in both views: a GDS instance and a subcircuit instance.

        mirror flips the child left to right about its own origin. nets maps
        the child's ports to nets of this cell; an unmapped port keeps its name.
        A child with an empty subcircuit (a via stack) adds geometry only.
        """
        nets = dict(nets or {})
        unknown = set(nets) - set(child.subckt.ports)
        if unknown:
            raise RoadbedError(f"{child.name} has no port {sorted(unknown)[0]}")
        if not (tech.on_grid(x) and tech.on_grid(y)):
            raise RoadbedError(f"placement ({x}, {y}) of {child.name} is off the 5 nm grid")

        index = self._copy(child)
        trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))
        self.top.insert(db.DCellInstArray(index, trans))

        # Ring rules stay in the child's own coordinates, named by its cell
        known = {rule["name"] for rule in self.rings}
        self.rings += [rule for rule in child.rings if rule["name"] not in known]

        if not child.subckt.empty():
            known = self.children.get(child.name)
            if known is not None and known.subckt.text() != child.subckt.text():
                raise RoadbedError(f"two different subcircuits are named {child.name}")
            self.children[child.name] = child
            self._count["I"] += 1
            self.subckt.instances.append(
                Instance(f"XI{self._count['I']}", child.name, tuple(nets.get(port, port) for port in child.subckt.ports)))
        return Placement(child, trans, nets)

    def _copy(self, child):
        """The index of the child's top cell here; every cell below it is copied once, by name."""
        mapping = {}
        for index in child.layout.each_cell_bottom_up():
            source = child.layout.cell(index)
            mark = _signature(source)
            if source.name in self._copied:
                if self._copied[source.name][0] != mark:
                    raise RoadbedError(f"two different cells are named {source.name}")
                mapping[index] = self._copied[source.name][1]
                continue
            if self.layout.has_cell(source.name):
                raise RoadbedError(f"cell name {source.name} is already used in {self.name}")
            target = self.layout.create_cell(source.name)
            for layer in child.layout.layer_indexes():
                target.shapes(self.layout.layer(child.layout.get_info(layer))).insert(source.shapes(layer))
            for instance in source.each_inst():
                array = instance.cell_inst.dup()
                array.cell_index = mapping[instance.cell_index]
                target.insert(array)
            self._copied[source.name] = (mark, target.cell_index())
            mapping[index] = target.cell_index()
        return mapping[child.top.cell_index()]

    def subckts(self):
        """Every own subcircuit below this cell and the cell's own, children first."""
        order, seen = [], {}

        def visit(cell):
            for child in cell.children.values():
                visit(child)
            text = cell.subckt.text()
            if cell.name in seen:
                if seen[cell.name] != text:
                    raise RoadbedError(f"two different subcircuits are named {cell.name}")
                return
            seen[cell.name] = text
            order.append(cell.subckt)

        visit(self)
        return order

    # Output -----------------------------------------------------------------

    def write(self, path):
        """Writes the GDS, making the folder, and the ring rules beside it (NAME.ring.json)."""
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        rules = path.with_suffix(".ring.json")
        if self.rings:
            text = json.dumps({"format": RING_FORMAT, "top": self.name, "rings": self.rings}, indent=2)
            rules.write_text(text + "\n")
        elif rules.exists():
            rules.unlink()
        return path

    def netlist(self, path):
        """Writes the subcircuit and its own subcircuits, then checks the file."""
        from .devices import check_netlist
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        text = f"* {self.name}: written by roadbed from the same calls that drew its layout\n"
        text += "\n".join(subckt.text() for subckt in self.subckts())
        path.write_text(text)
        check_netlist(path)
        return path
