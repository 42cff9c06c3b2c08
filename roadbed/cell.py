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
STRESS_FORMAT = "roadbed stress rules 1"
RENAME = "; give one of them its own name= when it is made, for example pair(..., name='pair_left')"


# ----------------------------------------------------------------------------
# Reading a written GDS
# ----------------------------------------------------------------------------

def read_gds(path, error=RoadbedError):
    """The layout of a GDS file; a missing or unreadable file raises error."""
    path = Path(path)
    if not path.is_file():
        raise error(f"GDS {path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as fault:
        raise error(f"GDS {path} cannot be read: {fault}") from None
    return layout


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
    sa: float = 0.0     # gate edge to diffusion end, each side
    sb: float = 0.0

    def line(self):
        sizes = " ".join(f"{key}={tech.length(getattr(self, key))}" for key in ("w", "l", "sa", "sb"))
        return f"{self.name} {' '.join(self.nets)} {tech.PREFIX}{self.model} {sizes}"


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
        self.stress = []
        self._copied = {}
        self._count = {"M": 0, "I": 0}

    # Geometry ---------------------------------------------------------------

    def layer(self, name, purpose=None):
        table = {None: tech.LAYERS, "label": tech.LABELS, "pin": tech.PINS}[purpose]
        if name not in table:
            raise RoadbedError(f"unknown layer {name!r}")
        return self.layout.layer(*table[name])

    def _region(self, name):
        return db.Region(self.top.begin_shapes_rec(self.layer(name)))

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
        """Box of the drawn shapes, the boundary left out."""
        box = db.DBox()
        for name in tech.LAYERS:
            box += self._region(name).bbox().to_dtype(tech.DBU)
        return box

    @property
    def boundary(self):
        """The cell's boundary: every drawn shape grown by half its layer's governing spacing."""
        box = db.DBox()
        for name, half in tech.HALF_SPACE.items():
            drawn = self._region(name).bbox()
            if not drawn.empty():
                box += drawn.to_dtype(tech.DBU).enlarged(half, half)
        if box.empty():
            raise RoadbedError(f"cell {self.name} is empty, so it has no boundary")
        return db.DBox(tech.snap(box.left), tech.snap(box.bottom), tech.snap(box.right), tech.snap(box.top))

    def match(self, kind, model, w, l, devices):
        """Records a matched group for the stress check: device name to its fingers' gate boxes."""
        if kind not in ("mirror", "pair", "array"):
            raise RoadbedError(f"matched group kind {kind!r} is not mirror, pair or array")
        self.stress.append({
            "name":    f"{self.name}.match{sum(rule['cell'] == self.name for rule in self.stress) + 1}",
            "cell":    self.name,
            "kind":    kind,
            "model":   model,
            "w":       w,
            "l":       l,
            "layers":  {layer: list(tech.LAYERS[layer]) for layer in ("diff", "poly")},
            "devices": {device: [[box.left, box.bottom, box.right, box.top] for box in boxes]
                        for device, boxes in devices.items()},
        })

    def _mark_boundary(self):
        """Redraws the prBoundary shape of the top cell from the current shapes, and returns its box."""
        box = self.boundary
        index = self.layout.layer(*tech.BOUNDARY)
        self.top.shapes(index).clear()
        self.top.shapes(index).insert(box)
        return box

    # Ports ------------------------------------------------------------------

    def port(self, name, layer, box):
        """Makes a port: a pin shape and a text label on metal, in the top cell."""
        if layer not in ("met1", "met2", "met3", "met4"):
            raise RoadbedError(f"port {name} must be on met1 to met4, not {layer}")
        if name in self.ports:
            raise RoadbedError(f"port {name} is defined twice in {self.name}")
        self.top.shapes(self.layer(layer)).insert(box)
        self.top.shapes(self.layer(layer, "pin")).insert(box)
        self.label(name, layer, box)
        self.ports[name] = (layer, box)
        self.subckt.ports.append(name)

    def label(self, name, layer, box):
        """Names an inner net: a text label on metal without a pin, so the net is no port."""
        if layer not in ("met1", "met2", "met3", "met4"):
            raise RoadbedError(f"label {name} must be on met1 to met4, not {layer}")
        if name in self.ports:
            raise RoadbedError(f"{name} is a port of {self.name}, not an inner net")
        self.top.shapes(self.layer(layer, "label")).insert(db.DText(name, db.DTrans(box.center().x, box.center().y)))

    # Netlist ----------------------------------------------------------------

    def device(self, model, d, g, s, b, w, l, sa=0.0, sb=0.0):
        """Adds one kit transistor finger, with its diffusion lengths sa and sb, to the subcircuit."""
        from .devices import check_device
        check_device(model, w, l)
        self._count["M"] += 1
        self.subckt.devices.append(Device(f"XM{self._count['M']}", model, (d, g, s, b),
                                          tech.snap(w), tech.snap(l), tech.snap(sa), tech.snap(sb)))

    def place(self, child, x, y, mirror=False, nets=None):
        """Places a child in both views: a GDS instance and a subcircuit instance.

        The child's boundary has its lower-left corner at (x, y); mirror
        flips the child left to right within that box. nets maps
        the child's ports to nets of this cell; an unmapped port keeps its name.
        A child with an empty subcircuit (a via stack) adds geometry only.
        """
        nets = dict(nets or {})
        unknown = set(nets) - set(child.subckt.ports)
        if unknown:
            raise RoadbedError(f"{child.name} has no port {sorted(unknown)[0]}")
        if not (tech.on_grid(x) and tech.on_grid(y)):
            raise RoadbedError(f"placement ({x}, {y}) of {child.name} is off the 5 nm grid")

        box = child._mark_boundary()
        index = self._copy(child)
        if mirror:
            trans = db.DTrans(db.DTrans.M90, db.DVector(tech.snap(x + box.right), tech.snap(y - box.bottom)))
        else:
            trans = db.DTrans(db.DTrans.R0, db.DVector(tech.snap(x - box.left), tech.snap(y - box.bottom)))
        self.top.insert(db.DCellInstArray(index, trans))

        # Ring and stress rules stay in the child's own coordinates, named by its cell
        for mine, theirs in ((self.rings, child.rings), (self.stress, child.stress)):
            known = {rule["name"] for rule in mine}
            mine += [rule for rule in theirs if rule["name"] not in known]

        if not child.subckt.empty():
            known = self.children.get(child.name)
            if known is not None and known.subckt.text() != child.subckt.text():
                raise RoadbedError(f"two different subcircuits are named {child.name}{RENAME}")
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
                    raise RoadbedError(f"two different cells are named {source.name}{RENAME}")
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
                    raise RoadbedError(f"two different subcircuits are named {cell.name}{RENAME}")
                return
            seen[cell.name] = text
            order.append(cell.subckt)

        visit(self)
        return order

    # Output -----------------------------------------------------------------

    def write(self, path):
        """Writes the GDS with its boundary and no timestamps, and the ring and stress rules beside it."""
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self._mark_boundary()
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        self.layout.write(str(path), options)
        for suffix, form, key, rules in ((".ring.json", RING_FORMAT, "rings", self.rings),
                                         (".stress.json", STRESS_FORMAT, "groups", self.stress)):
            target = path.with_suffix(suffix)
            if rules:
                text = json.dumps({"format": form, "top": self.name, key: rules}, indent=2)
                target.write_text(text + "\n")
            elif target.exists():
                target.unlink()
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
