# ============================================================================
# conftest.py    Shared fixtures: GDS read back and kit lines
# ============================================================================

import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from roadbed import tech  # noqa: E402


class Drawn:
    """A GDS file read back into a fresh layout."""

    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.top = self.layout.top_cell()

    def region(self, name):
        """Merged shapes of one drawing layer, flattened, in database units."""
        index = self.layout.layer(*tech.LAYERS[name])
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def gates(self):
        """Gate regions (poly over diff), left to right."""
        gates = (self.region("poly") & self.region("diff")).merged()
        return sorted(gates.each(), key=lambda gate: gate.bbox().center().x)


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
