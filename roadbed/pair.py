# ============================================================================
# pair.py    Common-centroid differential pair in one or more rows
# ============================================================================

import klayout.db as db

from . import tech
from .cell import Cell
from .devices import check_count, check_device
from .errors import RoadbedError
from .mos import RAIL_H, STRIP, VIA_END, Row, islands
from .via import place_stack, via_stack

UNITS     = {"A": ("da", "ga"), "B": ("db", "gb")}
PORTS     = ["da", "db", "ga", "gb", "s", "b"]
RAILS     = ["da", "s", "db"]       # rails from the top; each drain has s on one side and open met2 on the other
GATES     = ["ga", "gb"]            # gate rails from the bottom
HEAD_GAP  = 0.14                    # head met1 to the first gate rail
BUS       = 0.60                    # met3 bus and its via2 pad, wide enough for m3.6 on a 0.4 um rail
BUS_GAP   = 0.30                    # m3.2
ROW_RAIL  = 0.40                    # rails of stacked rows carry a via2 pad


# ----------------------------------------------------------------------------
# Pattern
# ----------------------------------------------------------------------------

def centroids(rows):
    """Centroid of the A and B units, in unit pitches from the centre, y upward."""
    places = {"A": [], "B": []}
    for index, row in enumerate(rows):
        for column, letter in enumerate(row):
            places[letter].append((column - (len(row) - 1) / 2, (len(rows) - 1) / 2 - index))
    return {letter: (sum(x for x, _ in spots) / len(spots), sum(y for _, y in spots) / len(spots))
            for letter, spots in places.items()}


def parse_pattern(pattern):
    """The rows of a pattern such as 'ABBA' or 'ABBA/BAAB', refused unless A and B share a centroid."""
    if not isinstance(pattern, str) or not pattern:
        raise RoadbedError(f"pattern {pattern!r} is empty; give the unit order, as 'ABBA' or 'ABBA/BAAB'")
    rows = pattern.split("/")
    if not all(rows):
        raise RoadbedError(f"pattern {pattern!r} has an empty row")
    letters = sorted(set(pattern) - set(UNITS) - {"/"})
    if letters:
        raise RoadbedError(f"pattern {pattern!r} holds {letters[0]!r}; the units are A and B")
    if len({len(row) for row in rows}) > 1:
        raise RoadbedError(f"pattern {pattern!r} has rows of unequal length")
    count = {letter: pattern.count(letter) for letter in UNITS}
    if count["A"] != count["B"]:
        raise RoadbedError(f"pattern {pattern!r} has {count['A']} A and {count['B']} B units; "
                           "both devices need the same count")
    centre = centroids(rows)
    (ax, ay), (bx, by) = centre["A"], centre["B"]
    if abs(ax - bx) > 1e-9 or abs(ay - by) > 1e-9:
        raise RoadbedError(f"pattern {pattern!r} puts the A centroid at ({ax:+g}, {ay:+g}) and the B centroid "
                           f"at ({bx:+g}, {by:+g}) unit pitches from the centre; use a common-centroid "
                           "order such as 'ABBA' or 'ABBA/BAAB'")
    return rows


# ----------------------------------------------------------------------------
# One row
# ----------------------------------------------------------------------------

def _gate_rails(cell, row, height, reach):
    """met2 gate rails above the heads; every head's strip runs up to the top rail."""
    size = tech.CUT_SIZE["via"]
    x0 = tech.snap(row.centre(0) - STRIP / 2 - 0.1)
    x1 = tech.snap(row.centre(len(row.columns) - 1) + STRIP / 2 + 0.1 + reach)
    bottom = tech.snap(max(m1.top for _, m1, _ in row.heads) + HEAD_GAP)
    rails = {}
    for index, net in enumerate(GATES):
        y0 = tech.snap(bottom + index * (height + tech.MET_SPACE["met2"]))
        rails[net] = cell.rect("met2", x0, y0, x1, y0 + height)
    via_y = {net: tech.snap(box.center().y - size / 2) for net, box in rails.items()}
    top = tech.snap(max(max(box.top for box in rails.values()), max(via_y.values()) + size + VIA_END))
    for net, m1, _ in row.heads:
        x = tech.snap(m1.center().x)
        cell.rect("met1", tech.snap(x - STRIP / 2), m1.bottom, tech.snap(x + STRIP / 2), top)
        cell.rect("via", tech.snap(x - size / 2), via_y[net], tech.snap(x - size / 2 + size), via_y[net] + size)
    return rails


def _row(cell, device, w, l, letters, per, ends, height=RAIL_H, reach=0.0):
    """Draws one row of units, each on an island of its own, and makes the six ports.

    Returns the gate boxes of the A and B fingers.
    """
    units = [(UNITS[letter][1], UNITS[letter][0], per) for letter in letters]
    diff, gates, dummies, members = islands(units, ends)
    row = Row(cell, device, w, l, diff, gates, "b", dummies=dummies).draw()

    # Gate heads, one per unit, under one npc
    for (gate, _, _), fingers in zip(units, members):
        row.gate_line(fingers, gate)
    npcs = [npc for _, _, npc in row.heads]
    cell.rect("npc", min(box.left for box in npcs), npcs[0].bottom, max(box.right for box in npcs), npcs[0].top)
    gate_rails = _gate_rails(cell, row, height, reach)

    # Dummy gates, rails and the tap row
    if ends:
        row.dummy_pads()
    row.draw_rails(RAILS, height=height, reach=reach)
    tap, strap = row.tap()
    row.well([db.DBox(0, 0, row.length, row.w), tap])

    boxes = dict(gate_rails, **{net: row.rail(net) for net in RAILS})
    for net in PORTS[:-1]:
        cell.port(net, "met2", boxes[net])
    cell.port("b", "met1", strap)

    fingers_of = {"A": [], "B": []}
    for letter, fingers in zip(letters, members):
        fingers_of[letter] += [row.gate_box(finger) for finger in fingers]
    return fingers_of


# ----------------------------------------------------------------------------
# Pair
# ----------------------------------------------------------------------------

def pair(device, w, l, fingers, pattern="ABBA", dummies=True, name=None):
    """A differential pair of two devices of `fingers` fingers each, in the unit order of pattern.

    Each letter is one unit of fingers / (A count) fingers, which must be
    even, so that a unit's drains lie between its gates and its sources are
    outermost. Every unit stands on a diffusion island of its own, so A and
    B see the same diffusion lengths. Rows are separated by '/', the first
    on top. dummies is True for one dummy gate at each end of every island,
    or a count per end; dummy gates are tied to the bulk and sit on the
    source. Ports da, db, ga, gb, s on met2 and b on met1.
    """
    check_device(device, w, l)
    check_count("fingers", fingers)
    rows = parse_pattern(pattern)
    units = pattern.count("A")
    if fingers % units or (fingers // units) % 2:
        suggest = 2 * units * max(1, round(fingers / (2 * units)))
        raise RoadbedError(f"fingers={fingers} cannot be shared by the {units} A units of {pattern!r}, because "
                           f"every unit needs an even number of fingers to keep its drain between its gates; "
                           f"use a multiple of {2 * units}, such as fingers={suggest}")
    per = fingers // units
    ends = int(dummies) if isinstance(dummies, bool) else check_count("dummies", dummies, least=0)
    name = name or f"pair_{device}_w{tech.nm(w)}_l{tech.nm(l)}_f{fingers}_{pattern.replace('/', '_')}"

    cell = Cell(name)
    cell.centroids = centroids(rows)
    if len(rows) == 1:
        boxes = _row(cell, device, w, l, rows[0], per, ends)
        cell.match("pair", device, tech.snap(w), tech.snap(l), boxes)
        return cell

    # Stacked rows abutted at their boundaries, joined by met3 buses at the right end of their rails
    reach = tech.snap(len(PORTS[:-1]) * (BUS + BUS_GAP) + BUS_GAP)
    children, gates = [], {"A": [], "B": []}
    for index, letters in enumerate(rows):
        child = Cell(f"{name}_row{index + 1}")
        boxes = _row(child, device, w, l, letters, per, ends, height=ROW_RAIL, reach=reach)
        children.append((child, boxes))
    pitch = children[0][0].boundary.height()
    placed = []
    for index, (child, boxes) in enumerate(children):
        spot = cell.place(child, 0, tech.snap(-index * pitch))
        for letter in gates:
            gates[letter] += [spot.box(box) for box in boxes[letter]]
        placed.append(spot)
    cell.match("pair", device, tech.snap(w), tech.snap(l), gates)

    right = tech.snap(max(box.right for box in (placed[0].port(net)[1] for net in PORTS[:-1])) - reach)
    stack = via_stack("met2", "met3", BUS, ROW_RAIL)
    for index, net in enumerate(PORTS[:-1]):
        x = tech.snap(right + BUS_GAP + index * (BUS + BUS_GAP))
        boxes = [spot.port(net)[1] for spot in placed]
        for box in boxes:
            place_stack(cell, stack, x, box.bottom)
        cell.rect("met3", x, boxes[-1].bottom, tech.snap(x + BUS), boxes[0].top)

    # Bulk: the tap straps joined at their left ends
    straps = [spot.port("b")[1] for spot in placed]
    cell.rect("met1", straps[0].left, straps[-1].bottom, tech.snap(straps[0].left + STRIP), straps[0].top)
    if tech.DEVICES[device]["type"] == "p":
        wells = [spot.box(db.Region(child.top.begin_shapes_rec(child.layer("nwell"))).bbox().to_dtype(tech.DBU))
                 for spot, (child, _) in zip(placed, children)]
        cell.rect("nwell", min(box.left for box in wells), min(box.bottom for box in wells),
                  max(box.right for box in wells), max(box.top for box in wells))

    for net in PORTS:
        layer, box = placed[0].port(net)
        cell.port(net, layer, box)
    return cell
