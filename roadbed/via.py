# ============================================================================
# via.py    Stacked vias from li up to met4
# ============================================================================

import math

from . import tech
from .cell import Cell
from .cuts import column
from .errors import RoadbedError


def cut_margin(cut):
    """Distance from a pad edge to the cut array, for both layers around it."""
    return max(max(tech.CUT_BELOW[cut]), max(tech.CUT_ABOVE[cut]))


def cut_array(cut, w, h):
    """Lower-left corners of the cuts that fit in a w by h pad, centred."""
    size, space, margin = tech.CUT_SIZE[cut], tech.CUT_SPACE[cut], cut_margin(cut)
    columns, rows = column(0, w, size, space, margin), column(0, h, size, space, margin)
    if not columns or not rows:
        raise RoadbedError(f"a {w} by {h} um via stack has no room for one {cut}; "
                           f"it needs {tech.snap(size + 2 * margin)} um a side")
    return [(x, y) for x in columns for y in rows]


def via_stack(bottom, top, w, h, name=None):
    """A w by h pad on every layer from bottom to top, joined by cut arrays.

    The stack has no port and no device; place it in a cell with
    place_stack, which puts the pads' lower-left corner at a point. Its
    boundary lies half the widest governing spacing outside the pads.
    """
    if bottom not in tech.METALS or top not in tech.METALS:
        raise RoadbedError(f"via stack layers must be among {', '.join(tech.METALS)}, not {bottom!r} to {top!r}")
    low, high = tech.METALS.index(bottom), tech.METALS.index(top)
    if low >= high:
        raise RoadbedError(f"via stack from {bottom} to {top} does not go up")
    for label, value in (("w", w), ("h", h)):
        if (isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
                or value <= 0 or not tech.on_grid(value)):
            raise RoadbedError(f"via stack {label}={value!r} must be a positive length on the 5 nm grid")
    layers = tech.METALS[low:high + 1]
    for layer in layers:
        if min(w, h) < tech.MET_WIDTH[layer] or w * h < tech.MET_AREA[layer] - 1e-9:
            raise RoadbedError(f"a {w} by {h} um pad is under the {layer} width or area rule")

    cell = Cell(name or f"via_{bottom}_{top}_w{tech.nm(w)}_h{tech.nm(h)}")
    for layer in layers:
        cell.rect(layer, 0, 0, w, h)
    for layer in layers[:-1]:
        cut = tech.CUTS[layer]
        size = tech.CUT_SIZE[cut]
        for x, y in cut_array(cut, w, h):
            cell.rect(cut, x, y, x + size, y + size)
    return cell


def place_stack(cell, stack, x, y, nets=None):
    """Places a via stack so that its pads' lower-left corner is at (x, y)."""
    pads, edge = stack.bbox, stack.boundary
    return cell.place(stack, tech.snap(x - (pads.left - edge.left)), tech.snap(y - (pads.bottom - edge.bottom)), nets=nets)
