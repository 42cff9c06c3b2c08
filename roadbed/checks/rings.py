# ============================================================================
# rings.py    Guard rings closed and wide enough
# ============================================================================

import json
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import tech
from ..cell import read_gds
from ..errors import RoadbedError
from . import command

FORMAT = "roadbed ring rules 1"
KINDS  = ("psub_tap", "nwell_tap")
USAGE  = "usage: python -m roadbed.checks.rings GDS [GDS ...]  or  python -m roadbed.checks.rings --list FILE"

# Fixed report order of the places around the enclosed box
SIDES   = ("left side", "bottom side", "right side", "top side")
CORNERS = ("lower left corner", "lower right corner", "upper right corner", "upper left corner")


class RingCheckError(RoadbedError):
    """A ring check that cannot run; the message names the file and the fault."""


@dataclass
class Result:
    name: str
    ok: bool
    message: str


@dataclass
class Rule:
    name: str
    cell: str
    kind: str
    net: str
    layers: dict
    enclosed: tuple
    min_width: float


# ----------------------------------------------------------------------------
# Rule file
# ----------------------------------------------------------------------------

_number = command.number


def _text(where, record, field):
    return command.text(where, record, field, RingCheckError)


def _rule(path, index, ring):
    where = f"{path}: ring {index}"
    if not isinstance(ring, dict):
        raise RingCheckError(f"{where} is not an object")
    for field in ("name", "cell", "kind", "net", "layers", "enclosed", "min_width"):
        if field not in ring:
            raise RingCheckError(f"{where} has no field {field!r}")
    name = _text(where, ring, "name")
    where = f"{path}: ring {name}"
    kind = _text(where, ring, "kind")
    if kind not in KINDS:
        raise RingCheckError(f"{where}: kind {kind!r} is not one of {', '.join(KINDS)}")

    # Layers
    layers = ring["layers"]
    if not isinstance(layers, dict) or not layers:
        raise RingCheckError(f"{where}: layers must be a non-empty table, not {layers!r}")
    pairs = {}
    for layer, pair in layers.items():
        if (not isinstance(pair, list) or len(pair) != 2
                or not all(isinstance(v, int) and not isinstance(v, bool) and 0 <= v <= 65535 for v in pair)):
            raise RingCheckError(f"{where}: layer {layer} must be two integers [layer, datatype], not {pair!r}")
        if layer in tech.LAYERS and tuple(pair) != tech.LAYERS[layer]:
            raise RingCheckError(f"{where}: layer {layer} is {tuple(tech.LAYERS[layer])} in tech.py, not {tuple(pair)}")
        pairs[layer] = tuple(pair)

    # Box and width
    enclosed = ring["enclosed"]
    if not isinstance(enclosed, list) or len(enclosed) != 4 or not all(_number(v) for v in enclosed):
        raise RingCheckError(f"{where}: enclosed must be four finite numbers [x0, y0, x1, y1], not {enclosed!r}")
    x0, y0, x1, y1 = enclosed
    if not (x0 < x1 and y0 < y1):
        raise RingCheckError(f"{where}: enclosed box {enclosed} is empty or inverted")
    width = ring["min_width"]
    if not _number(width) or width <= 0:
        raise RingCheckError(f"{where}: min_width must be a positive finite number of um, not {width!r}")

    return Rule(name, _text(where, ring, "cell"), kind, _text(where, ring, "net"), pairs, tuple(enclosed), width)


def read_rules(path):
    """Top cell name and ring rules of one rule file."""
    path = Path(path)
    if not path.is_file():
        raise RingCheckError(f"rule file {path} is missing")
    try:
        data = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as fault:
        raise RingCheckError(f"rule file {path} is not JSON: {fault}") from None
    if not isinstance(data, dict):
        raise RingCheckError(f"rule file {path} does not hold an object")
    for field in ("format", "top", "rings"):
        if field not in data:
            raise RingCheckError(f"rule file {path} has no field {field!r}")
    if data.get("format") != FORMAT:
        raise RingCheckError(f"rule file {path} has format {data.get('format')!r}, not {FORMAT!r}")
    top = data.get("top")
    if not isinstance(top, str) or not top:
        raise RingCheckError(f"rule file {path}: top must be a non-empty string, not {top!r}")
    rings = data.get("rings")
    if not isinstance(rings, list) or not rings:
        raise RingCheckError(f"rule file {path} has no rings")
    return top, [_rule(path, index, ring) for index, ring in enumerate(rings, 1)]


# ----------------------------------------------------------------------------
# Geometry, in database units
# ----------------------------------------------------------------------------

def _solid(region):
    """Merged region with polygons that touch at a corner kept apart.

    KLayout by default joins such polygons through the shared point, which
    turns a ring with its corner square cut out into a closed loop.
    """
    fresh = db.Region(list(region.each()))
    fresh.min_coherence = True
    return fresh.merged()


def _loops(region, box):
    """Polygons of the region with a hole holding the whole box."""
    inside = db.Region(box)
    loops = []
    for polygon in region.each():
        for n in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(n))))
            if (inside - hole).is_empty():
                loops.append(polygon)
                break
    return loops


def _span(box, axis):
    return (box.bottom, box.top) if axis == "y" else (box.left, box.right)


def _slab(strip, axis, a, b):
    return db.Box(strip.left, a, strip.right, b) if axis == "y" else db.Box(a, strip.bottom, b, strip.top)


def _across(material, strip, axis, a, b, default):
    """Middle, across the strip, of the material between a and b along it."""
    found = material & db.Region(_slab(strip, axis, a, b))
    if found.is_empty():
        return default
    lo, hi = _span(found.bbox(), "x" if axis == "y" else "y")
    return (lo + hi) // 2


def _point(axis, along, across):
    return (across, along) if axis == "y" else (along, across)


def _frame(region, box):
    """Side strips and grown corner quadrants around the box."""
    x0, y0, x1, y1 = box.left, box.bottom, box.right, box.top
    far = (region.bbox() + box).enlarged(1, 1)
    fx0, fy0, fx1, fy1 = far.left, far.bottom, far.right, far.top
    sides = [
        (SIDES[0], db.Box(fx0, y0, x0, y1), "y", x0),
        (SIDES[1], db.Box(x0, fy0, x1, y0), "x", y0),
        (SIDES[2], db.Box(x1, y0, fx1, y1), "y", x1),
        (SIDES[3], db.Box(x0, y1, x1, fy1), "x", y1),
    ]

    # Quadrant grown one unit into its two side strips, those sides, box corner
    corners = [
        (CORNERS[0], db.Box(fx0, fy0, x0 + 1, y0 + 1), (0, 1), (x0, y0)),
        (CORNERS[1], db.Box(x1 - 1, fy0, fx1, y0 + 1), (2, 1), (x1, y0)),
        (CORNERS[2], db.Box(x1 - 1, y1 - 1, fx1, fy1), (2, 3), (x1, y1)),
        (CORNERS[3], db.Box(fx0, y1 - 1, x0 + 1, fy1), (0, 3), (x0, y1)),
    ]
    return sides, corners


def _side_break(pieces, reference, strip, axis, edge):
    """First place along a side that no single piece spans, or None."""
    s0, s1 = _span(strip, axis)
    spans = sorted(_span(piece.bbox(), axis) for piece in pieces.each())
    end = max((hi for lo, hi in spans if lo <= s0), default=s0)
    if end >= s1:
        return None

    # Two unconnected pieces side by side
    if any(lo <= end < hi for lo, hi in spans):
        return _point(axis, end, _across(reference, strip, axis, end - 1, end + 1, edge))

    # Uncovered interval
    start = min((lo for lo, hi in spans if lo > end), default=s1)
    return _point(axis, (end + start) // 2, _across(reference, strip, axis, end - 1, start + 1, edge))


def _reaches(piece, box, corner):
    """A corner piece that runs into both side strips beside it."""
    bound = piece.bbox()
    cx, cy = corner
    along_x = bound.right > cx if cx == box.left else bound.left < cx
    along_y = bound.top > cy if cy == box.bottom else bound.bottom < cy
    return along_x and along_y


def _places(region, reference, box):
    """Places where the region fails to run around the box, in fixed order."""
    sides, corners = _frame(reference, box)
    places = []
    for where, strip, axis, edge in sides:
        pieces = _solid(region & db.Region(strip))
        point = _side_break(pieces, reference & db.Region(strip), strip, axis, edge)
        if point:
            places.append((point, where))

    for where, quadrant, (column, row), (cx, cy) in corners:
        pieces = _solid(region & db.Region(quadrant))
        if any(_reaches(piece, box, (cx, cy)) for piece in pieces.each()):
            continue
        _, strip, axis, _ = sides[column]
        x = _across(reference & db.Region(strip), strip, axis, cy - 1, cy + 1, cx)
        _, strip, axis, _ = sides[row]
        y = _across(reference & db.Region(strip), strip, axis, cx - 1, cx + 1, cy)
        places.append(((x, y), where))
    return places


def _locate(point, box):
    column = -1 if point[0] < box.left else 1 if point[0] > box.right else 0
    row = -1 if point[1] < box.bottom else 1 if point[1] > box.top else 0
    names = {(-1, 0): SIDES[0], (0, -1): SIDES[1], (1, 0): SIDES[2], (0, 1): SIDES[3],
             (-1, -1): CORNERS[0], (1, -1): CORNERS[1], (1, 1): CORNERS[2], (-1, 1): CORNERS[3]}
    return names.get((column, row), "inside the enclosed box")


def _pair_places(pairs, box):
    """First width error at each side and corner, in fixed order."""
    order = SIDES + CORNERS + ("inside the enclosed box",)
    first = {}
    for pair in sorted(pairs, key=lambda pair: (pair.bbox().center().x, pair.bbox().center().y)):
        centre = pair.bbox().center()
        first.setdefault(_locate((centre.x, centre.y), box), (centre.x, centre.y))
    return [(first[where], where) for where in order if where in first]


def check_layer(cell, index, box, width):
    """(fault, places) of one ring layer, or None when closed and wide enough.

    box and width are in database units. index is None for a layer that the
    GDS lacks, and places is None when nothing is drawn around the box.
    """
    region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    region = _solid(region - db.Region(box))
    if region.is_empty():
        return "ring open", None
    if not _loops(region, box):
        return "ring open", _places(region, region, box)

    # Opening drops spurs and every part narrower than the minimum
    size = (width - 1) // 2
    opened = _solid(region.sized(-size, -size, 2).sized(size, size, 2))
    loops = _loops(opened, box)
    if not loops:
        return "ring too narrow", _places(opened, region, box)
    errors = [db.Region(loop).width_check(width) for loop in loops]
    if any(found.is_empty() for found in errors):
        return None
    return "ring too narrow", _pair_places([pair for found in errors for pair in found.each()], box)


# ----------------------------------------------------------------------------
# One GDS and its rule file
# ----------------------------------------------------------------------------

def _read_gds(path):
    return read_gds(path, RingCheckError)


def _ring_cell(layout, top, rule, gds, rules):
    cell = layout.cell(rule.cell)
    if cell is None:
        raise RingCheckError(f"GDS {gds} has no cell {rule.cell!r}, named by ring {rule.name} in {rules}")
    if cell.cell_index() != top.cell_index() and cell.cell_index() not in top.called_cells():
        raise RingCheckError(f"cell {rule.cell!r} of ring {rule.name} in {rules} is not under top cell {top.name} of {gds}")
    return cell


def _um(value, dbu):
    return f"{value * dbu:.3f}"


def _line(rule, faults, dbu):
    head = f"ring {rule.name} ({rule.kind}, cell {rule.cell}):"
    if not faults:
        return f"{head} closed on {', '.join(rule.layers)}, at least {rule.min_width:.3f} um wide"

    # Layers failing the same way at the same places share one clause
    clauses = {}
    for layer, (fault, places) in faults.items():
        if places is None:
            where = ", nothing drawn outside the enclosed box"
        elif not places:
            where = ", place not found"
        else:
            where = " " + " and ".join(f"at ({_um(x, dbu)}, {_um(y, dbu)}), {name}" for (x, y), name in places)
        clauses.setdefault((fault, where), []).append(layer)
    parts = [f"{fault} on {', '.join(layers)}{where}" for (fault, where), layers in clauses.items()]
    return f"{head} {'; '.join(parts)}"


def check(gds_path, rules_path=None):
    """One result per ring rule of a GDS; raises RingCheckError if it cannot run."""
    gds = Path(gds_path)
    if rules_path is None:
        if gds.suffix != ".gds":
            raise RingCheckError(f"GDS {gds} does not end in .gds, so it has no rule file beside it")
        rules_path = gds.with_suffix(".ring.json")
    layout = _read_gds(gds)
    top_name, rules = read_rules(rules_path)
    dbu = layout.dbu

    tops = {cell.name: cell for cell in layout.top_cells()}
    if top_name not in tops:
        raise RingCheckError(f"top cell {top_name!r} of {rules_path} is not a top cell of GDS {gds}")
    top = tops[top_name]
    cells = [_ring_cell(layout, top, rule, gds, rules_path) for rule in rules]

    results = []
    for rule, cell in zip(rules, cells):
        x0, y0, x1, y1 = (int(round(value / dbu)) for value in rule.enclosed)
        box = db.Box(x0, y0, x1, y1)
        width = int(round(rule.min_width / dbu))
        if width < 1 or box.width() < 1 or box.height() < 1:
            raise RingCheckError(f"{rules_path}: ring {rule.name}: enclosed box or min_width is under one database unit")
        faults = {}
        for layer, (number, datatype) in rule.layers.items():
            fault = check_layer(cell, layout.find_layer(number, datatype), box, width)
            if fault:
                faults[layer] = fault
        results.append(Result(rule.name, not faults, _line(rule, faults, dbu)))
    return results


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv):
    return command.main(argv, "ring check", check, RingCheckError, USAGE, "rings")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
