# ============================================================================
# ring.py    Guard ring of tap, li and met1 around a cell
# ============================================================================

import math

import klayout.db as db

from . import tech
from .cell import Cell
from .cuts import spread
from .errors import RoadbedError

WIDTH = 0.33           # licon.1 + 2 li.5, as the tap rows
GAP   = 0.51           # nsd.2/psd.2 beyond the ring's own implant (0.38 + 0.125)
LAYERS = ("tap", "li", "met1")

KINDS = {
    "psub_tap":  {"implant": "psdm", "well": False},
    "nwell_tap": {"implant": "nsdm", "well": True},
}


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def _band(cell, layer, inner, outer):
    """Four sides between two boxes; the left and right sides run the full height."""
    cell.rect(layer, outer.left, outer.bottom, inner.left, outer.top)
    cell.rect(layer, inner.right, outer.bottom, outer.right, outer.top)
    cell.rect(layer, inner.left, outer.bottom, inner.right, inner.bottom)
    cell.rect(layer, inner.left, inner.top, inner.right, outer.top)


def _cuts(cell, cut, inner, outer, space, end=None):
    """A cut row along every side, centred across the band, end past the outer corner along it.

    The corners belong to the rows along x. Magic reads licon.7 as 0.12 um
    on both sides of one axis, so the corner licons keep it along x.
    """
    size = tech.CUT_SIZE.get(cut, tech.LICON)
    edge = tech.snap((outer.top - inner.top - size) / 2)
    end = edge if end is None else end
    for y in (outer.bottom + edge, inner.top + edge):
        for x in spread(outer.left + end, outer.right - end, size, space):
            cell.rect(cut, x, tech.snap(y), x + size, tech.snap(y + size))
    clear = tech.snap(edge + size + space)
    for x in (outer.left + edge, inner.right + edge):
        for y in spread(outer.bottom + clear, outer.top - clear, size, space):
            cell.rect(cut, tech.snap(x), y, tech.snap(x + size), y + size)


def _grow(box, by):
    return db.DBox(tech.snap(box.left - by), tech.snap(box.bottom - by),
                   tech.snap(box.right + by), tech.snap(box.top + by))


def _outward(box):
    """The box with every edge moved out to the 5 nm grid."""
    def down(value):
        return tech.snap(math.floor(value / tech.GRID + 1e-6) * tech.GRID)

    def up(value):
        return tech.snap(math.ceil(value / tech.GRID - 1e-6) * tech.GRID)
    return db.DBox(down(box.left), down(box.bottom), up(box.right), up(box.top))


# ----------------------------------------------------------------------------
# Joining the ring to a met1 port
# ----------------------------------------------------------------------------

def _bridge(cell, port, inner):
    """A straight met1 bridge from a port box's edge to the ring's nearest clear side, found before the ring is drawn."""
    met1 = db.Region(cell.top.begin_shapes_rec(cell.layer("met1"))).merged()
    dbu = tech.DBU
    others = met1.not_interacting(db.Region(port.to_itype(dbu)))
    sides = [
        (port.left - inner.left,     db.DBox(inner.left, port.bottom, port.left, port.top)),
        (inner.right - port.right,   db.DBox(port.right, port.bottom, inner.right, port.top)),
        (port.bottom - inner.bottom, db.DBox(port.left, inner.bottom, port.right, port.bottom)),
        (inner.top - port.top,       db.DBox(port.left, port.top, port.right, inner.top)),
    ]
    for _, box in sorted(sides, key=lambda side: side[0]):
        keep_out = db.Region(box.to_itype(dbu)).sized(tech.nm(tech.MET_SPACE["met1"]))
        if others.interacting(keep_out).is_empty():
            return box
    return None


# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------

def guard_ring(cell, kind, net="b", width=WIDTH):
    """Surrounds everything drawn in the cell with a closed tap ring, and returns the cell.

    kind nwell_tap is an n-tap in an n-well that covers the whole cell, for
    PMOS; psub_tap is a p-tap to the substrate, for NMOS. The ring is on net,
    which becomes a port: a met1 port of that name already in the cell is
    joined to the ring by a met1 bridge, otherwise the ring's lower-left
    corner is made the port. The ring's rule goes into cell.rings, and
    cell.write() puts it next to the GDS.
    """
    if not isinstance(cell, Cell):
        raise RoadbedError(f"guard_ring surrounds a Cell, such as one that mirror() or pair() returns, not {cell!r}")
    if kind not in KINDS:
        raise RoadbedError(f"guard ring kind {kind!r} is not one of {', '.join(KINDS)}")
    least = tech.LICON + 2 * tech.LI_LICON_ENC_END
    if (isinstance(width, bool) or not isinstance(width, (int, float)) or not math.isfinite(width)
            or not tech.on_grid(width) or width < least - 1e-9):
        raise RoadbedError(f"guard ring width={width!r} must be on the 5 nm grid and at least {least:.2f} um")
    if not net or not str(net).replace("_", "").isalnum():
        raise RoadbedError(f"guard ring net {net!r} must be letters, digits and underscores")
    if cell.top.bbox().empty():
        raise RoadbedError(f"cell {cell.name} is empty, so a ring has nothing to surround")
    if net in cell.ports and cell.ports[net][0] != "met1":
        raise RoadbedError(f"port {net} of {cell.name} is on {cell.ports[net][0]}; the ring joins a met1 port only")
    style = KINDS[kind]

    if style["well"]:
        def region(layer):
            return db.Region(cell.top.begin_shapes_rec(cell.layer(layer))).merged()
        outside = (region("diff") + region("tap")) - region("nwell")
        if not outside.is_empty():
            place = outside.bbox().to_dtype(tech.DBU).center()
            raise RoadbedError(f"an nwell_tap ring needs every diffusion of {cell.name} in n-well; "
                               f"one lies outside at ({place.x:.3f}, {place.y:.3f})")

    box = _outward(cell.bbox)
    inner = _grow(box, GAP)
    outer = _grow(inner, width)
    bridge = None
    if net in cell.ports:
        bridge = _bridge(cell, cell.ports[net][1], inner)
        if bridge is None:
            raise RoadbedError(f"no straight met1 path from port {net} of {cell.name} to its ring")

    # Tap, li and met1 bands with their cuts
    for layer in LAYERS:
        _band(cell, layer, inner, outer)
    enc = tech.IMPLANT_DIFF_ENC
    _band(cell, style["implant"], _grow(inner, -enc), _grow(outer, enc))
    if style["well"]:
        well = _grow(outer, tech.NWELL_NTAP_ENC)
        cell.rect("nwell", well.left, well.bottom, well.right, well.top)
    _cuts(cell, "licon", inner, outer, tech.LICON_SPACE, tech.LICON_TAP_ENC_END)
    _cuts(cell, "mcon", inner, outer, tech.CUT_SPACE["mcon"])

    # Net of the ring
    if bridge is not None:
        cell.rect("met1", bridge.left, bridge.bottom, bridge.right, bridge.top)
    else:
        cell.port(net, "met1", db.DBox(outer.left, outer.bottom, outer.left + width, outer.bottom + width))

    cell.rings.append({
        "name":      f"{cell.name}.ring{sum(rule['cell'] == cell.name for rule in cell.rings) + 1}",
        "cell":      cell.name,
        "kind":      kind,
        "net":       net,
        "layers":    {layer: list(tech.LAYERS[layer]) for layer in LAYERS},
        "enclosed":  [box.left, box.bottom, box.right, box.top],
        "min_width": width,
    })
    return cell
