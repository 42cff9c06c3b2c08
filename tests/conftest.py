# ============================================================================
# conftest.py    Shared fixtures: GDS read back and kit lines
# ============================================================================

import importlib.util
import os
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from roadbed import tech  # noqa: E402
from roadbed.checks import stress  # noqa: E402
from roadbed.sizing import spice  # noqa: E402

KIT_FILES = (spice.LIBRARY, stress.KIT_MODELS)


def kit_missing(environ):
    """Why the kit's model files cannot be found, or None when they can."""
    root = environ.get("PDK_ROOT")
    if not root:
        return "PDK_ROOT is not set; set it to the folder that holds the kit sky130A"
    for name in KIT_FILES:
        if not (Path(root) / name).is_file():
            return f"the kit's model file {name} is missing under PDK_ROOT={root}; PDK_ROOT must hold sky130A"
    return None


# Most tests simulate or read the kit's cards, so the session stops at once without them
def pytest_sessionstart(session):
    reason = kit_missing(os.environ)
    if reason:
        pytest.exit(reason, returncode=3)


def block(name):
    """The generator blocks/NAME.py as a module, without running its main."""
    spec = importlib.util.spec_from_file_location(f"{name}_block", ROOT / "blocks" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def rects_gds(rects, gds, extra=()):
    """Writes the GDS of a case's rectangle list: cell, place and LAYER[,LAYER] x0 y0 x1 y1 lines."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = None
    for line in Path(rects).read_text().splitlines() + list(extra):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "cell":
            cell = layout.create_cell(words[1])
        elif words[0] == "place":
            child = layout.cell(words[1]).cell_index()
            cell.insert(db.DCellInstArray(child, db.DTrans(float(words[2]), float(words[3]))))
        else:
            box = db.DBox(*map(float, words[1:]))
            for layer in words[0].split(","):
                cell.shapes(layout.layer(*tech.LAYERS[layer])).insert(box)
    layout.write(str(gds))
    return Path(gds)


class Drawn:
    """A GDS file read back into a fresh layout."""

    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.top = self.layout.top_cell()

    def cell(self, name=None):
        if name is None:
            return self.top
        found = self.layout.cell(name)
        if found is None:
            raise KeyError(f"no cell {name} in the GDS")
        return found

    def region(self, name, cell=None):
        """Merged shapes of one drawing layer, flattened, in database units."""
        index = self.layout.layer(*tech.LAYERS[name])
        return db.Region(self.cell(cell).begin_shapes_rec(index)).merged()

    def gates(self, cell=None):
        """Gate regions (poly over diff), left to right."""
        gates = (self.region("poly", cell) & self.region("diff", cell)).merged()
        return sorted(gates.each(), key=lambda gate: gate.bbox().center().x)

    def texts(self, metal):
        """Port labels of one metal, flattened: (name, point in database units)."""
        index = self.layout.layer(*tech.LABELS[metal])
        found = []
        shapes = self.top.begin_shapes_rec(index)
        while not shapes.at_end():
            if shapes.shape().is_text():
                text = shapes.shape().text.transformed(shapes.trans())
                found.append((text.string, text.position()))
            shapes.next()
        return found

    def pins(self, metal, name):
        """Pin boxes of one metal, flattened, that hold a label of the name."""
        index = self.layout.layer(*tech.PINS[metal])
        points = [point for text, point in self.texts(metal) if text == name]
        boxes = [polygon.bbox() for polygon in db.Region(self.top.begin_shapes_rec(index)).each()]
        return [box for box in boxes if any(box.contains(point) for point in points)]

    def boundaries(self, cell=None):
        """prBoundary shapes drawn in the cell itself, in database units."""
        index = self.layout.layer(*tech.BOUNDARY)
        return [shape.polygon for shape in self.cell(cell).shapes(index).each()]


@pytest.fixture
def read_back(tmp_path):
    def read(cell):
        return Drawn(cell.write(tmp_path / "gds" / f"{cell.name}.gds"))
    return read


@pytest.fixture
def kit_lines(tmp_path):
    """Kit device lines of a cell's written netlist, split into words, in file order."""
    def lines(cell):
        text = cell.netlist(tmp_path / "spice" / f"{cell.name}.spice").read_text()
        return [line.split() for line in text.splitlines()
                if line.startswith("X") and tech.PREFIX in line]
    return lines
