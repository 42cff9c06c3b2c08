# ============================================================================
# array.py    Segmented current-source array on a centred grid
# ============================================================================

import numbers

import klayout.db as db

from . import tech
from .cell import Cell
from .devices import check_device
from .errors import RoadbedError
from .mos import STRIP, Row
from .pair import BUS, BUS_GAP, ROW_RAIL
from .via import place_stack, via_stack

MOST_BITS = 8
SPARE     = "spare"
GATE_PAD  = 0.40       # met1 to met3 stack at the left end of a gate line, tall enough for via2


# ----------------------------------------------------------------------------
# Segments and grid
# ----------------------------------------------------------------------------

def check_bits(bits):
    """The unary and binary bit counts of bits, refused unless both are whole numbers."""
    if not isinstance(bits, (tuple, list)) or len(bits) != 2:
        raise RoadbedError(f"bits={bits!r} must be a pair of counts (unary, binary), such as bits=(3, 3)")
    for value in bits:
        if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 0:
            raise RoadbedError(f"bits={bits!r}: the count {value!r} is not a whole number of at least 0")
    unary, binary = int(bits[0]), int(bits[1])
    if unary + binary == 0:
        raise RoadbedError(f"bits={bits!r} has no bits; give at least one unary or binary bit")
    if unary + binary > MOST_BITS:
        raise RoadbedError(f"bits={bits!r} gives {unary + binary} bits; an array holds at most {MOST_BITS}")
    return unary, binary


def segments(unary, binary):
    """(name, units) of every segment: u1 upward, then the binary segments from the largest."""
    found = [(f"u{index}", 2 ** binary) for index in range(1, 2 ** unary)]
    return found + [(f"b{bit}", 2 ** bit) for bit in range(binary - 1, -1, -1)]


def grid_shape(unary, binary):
    """Rows and columns of the inner grid, one site per unit and one spare."""
    bits = unary + binary
    return 2 ** (bits // 2), 2 ** (bits - bits // 2)


def plain_sites(unary, binary):
    """Segments filled into the inner grid row by row, in segment order, the spare last."""
    rows, columns = grid_shape(unary, binary)
    order = [name for name, units in segments(unary, binary) for _ in range(units)] + [SPARE]
    return [order[row * columns:(row + 1) * columns] for row in range(rows)]


def _parity(value):
    return bin(value).count("1") & 1


def _rank(vectors):
    basis = []
    for vector in vectors:
        for known in basis:
            vector = min(vector, vector ^ known)
        if vector:
            basis.append(vector)
    return len(basis)


def centred_sites(unary, binary):
    """Inner grid with every segment of two or more units centred on point-symmetric pairs of sites.

    A site (i, j) is the bit vector i + j * R. Its point-symmetric partner
    (R-1-i, C-1-j) is the vector XOR all ones, because R and C are powers
    of two. The unary segments are the classes of a linear map whose rows
    have even weight, so every class is closed under the symmetry. Each row
    pairs one row bit with one column bit, matching bits first, so a class
    spreads over as many rows and columns as it can (s = i XOR j for 8 by 8).
    The class through the central anti-diagonal pair is split by a chain of
    symmetric subspaces into the binary segments, with b0 and the spare on
    that pair.
    """
    rows, columns = grid_shape(unary, binary)
    row_bits, bits = rows.bit_length() - 1, unary + binary
    column_bits = bits - row_bits
    ones = (rows - 1) | ((columns - 1) << row_bits)
    centre = (rows // 2 - 1 if rows > 1 else 0) | ((columns // 2) << row_bits)

    def site(vector):
        return vector & (rows - 1), vector >> row_bits

    grid = [[None] * columns for _ in range(rows)]
    if binary == 0:
        if unary > 1:
            raise RoadbedError(
                f"bits=({unary}, 0) gives {2 ** unary - 1} unary segments of one unit each, and only one of them "
                f"can share the central pair of sites with the spare, so no order centres the others; use "
                f"bits=({unary - 1}, 1) for the same {2 ** unary - 1} units, or centroid=False")
        grid[0][1], grid[0][0] = "u1", SPARE
        return grid

    # Unary classes: a path through the row and column bits, matching pairs first
    edges = [(bit, bit) for bit in range(row_bits)]
    if column_bits > row_bits:
        edges.append((row_bits - 1, row_bits))
    edges += [(bit, bit + 1) for bit in range(row_bits - 1)]
    rows_of_map = [(1 << i) | (1 << (row_bits + j)) for i, j in edges[:unary]]

    def label(vector):
        return sum(_parity(row & vector) << index for index, row in enumerate(rows_of_map))

    kernel = [vector for vector in range(2 ** bits) if label(vector) == 0]
    split = label(centre)
    unary_labels = [value for value in range(2 ** unary) if value != split]
    for vector in range(2 ** bits):
        if label(vector) != split:
            i, j = site(vector)
            grid[i][j] = f"u{unary_labels.index(label(vector)) + 1}"

    # Binary segments: each level adds the vector that spreads the space over most rows and columns
    space, chain = [0, ones], [[0, ones]]
    for _ in range(2, binary + 1):
        def spread(vector):
            grown = space + [value ^ vector for value in space]
            return _rank([value & (rows - 1) for value in grown]) + _rank([value >> row_bits for value in grown])
        pick = max((vector for vector in kernel if vector not in space), key=lambda vector: (spread(vector), -vector))
        space = space + [value ^ pick for value in space]
        chain.append(space)
    for bit in range(binary - 1, 0, -1):
        inner = set(chain[bit - 1])
        for vector in chain[bit]:
            if vector not in inner:
                i, j = site(centre ^ vector)
                grid[i][j] = f"b{bit}"
    i, j = site(centre)
    grid[i][j] = "b0"
    i, j = site(centre ^ ones)
    grid[i][j] = SPARE
    return grid


def centroids(sites):
    """Centroid of every segment in site pitches from the grid centre, x right and y up."""
    rows, columns = len(sites), len(sites[0])
    places = {}
    for i, row in enumerate(sites):
        for j, name in enumerate(row):
            if name != SPARE:
                places.setdefault(name, []).append((j - (columns - 1) / 2, (rows - 1) / 2 - i))
    return {name: (sum(x for x, _ in spots) / len(spots), sum(y for _, y in spots) / len(spots))
            for name, spots in places.items()}


# ----------------------------------------------------------------------------
# One row of sites
# ----------------------------------------------------------------------------

def rail_nets(sites, unary, row):
    """met2 rails of one row from the top: s, one a unary segment, then the binary slots.

    row lists the segment of every site, None for a dummy. A rail whose
    segment has no unit in the row, and a slot left over, is one more s rail.
    """
    slots = max(len({name for name in line if name.startswith("b")}) for line in sites)
    held = set(row) - {None}
    nets = ["s"] + [name if name in held else "s" for name in (f"u{index}" for index in range(1, 2 ** unary))]
    binary = sorted((name for name in held if name.startswith("b")), key=lambda name: -int(name[1:]))
    return nets + binary + ["s"] * (slots - len(binary))


def _draw_row(name, unit, w, l, drains, rails, reach):
    """One row of one-finger units, each on an island of its own: source, gate, drain.

    drains gives each site's drain net, None for a dummy, whose diffusions
    are both on s and whose gate goes to the tap. Returns the cell, its Row
    and the gate boxes of every active site by segment.
    """
    cell = Cell(name)
    diff, gates, dummies = ["s"], [], []
    for column, drain in enumerate(drains):
        if column:
            diff[-1] = (diff[-1], "s")
        diff.append(drain or "s")
        gates.append("g" if drain else "b")
        if not drain:
            dummies.append(column)
    row = Row(cell, unit, w, l, diff, gates, "b", dummies=dummies).draw()

    # Gate line, carried to met3 over the dummy column at the left
    active = [column for column, drain in enumerate(drains) if drain]
    if active:
        line = row.gate_line(active, "g")
        stack = via_stack("met1", "met3", BUS, GATE_PAD)
        left = tech.snap(row.islands[0][0])
        place_stack(cell, stack, left, line.bottom)
        cell.rect("met1", left, line.bottom, line.left, line.top)
        pad = db.DBox(left, line.bottom, tech.snap(left + BUS), tech.snap(line.bottom + GATE_PAD))

    row.dummy_pads()
    row.draw_rails(rails, height=ROW_RAIL, reach=reach)
    tap, strap = row.tap()
    row.well([db.DBox(0, 0, row.length, row.w), tap])

    for net in dict.fromkeys(rails):
        if net != "s":
            cell.port(net, "met2", row.rail(net))
    if active:
        cell.port("g", "met3", pad)
    cell.port("s", "met2", row.rail("s"))
    cell.port("b", "met1", strap)

    boxes = {}
    for column in active:
        boxes.setdefault(drains[column], []).append(row.gate_box(column))
    return cell, row, boxes


# ----------------------------------------------------------------------------
# Source array
# ----------------------------------------------------------------------------

def source_array(unit, w, l, bits=(3, 3), centroid=True, name=None):
    """A segmented current-source array of one-finger units of one size.

    bits = (m, b) gives 2^m - 1 unary segments u1... of 2^b units and binary
    segments b(b-1) down to b0 of 2^(b-1) down to 1 unit. The units and one
    spare fill an inner grid of 2^(m+b) sites, surrounded by one ring of
    dummy units. With centroid, every segment of two or more units is
    centred on point-symmetric pairs of sites and b0 sits next to the
    centre; otherwise the sites are filled row by row. Ports: one met3 bus a
    segment and g, s on met3, b on met1. cell.sites holds the inner grid and
    cell.centroids each segment's centroid in site pitches.
    """
    unary, binary = check_bits(bits)
    if not isinstance(centroid, bool):
        raise RoadbedError(f"centroid={centroid!r} must be True or False")
    check_device(unit, w, l)
    sites = centred_sites(unary, binary) if centroid else plain_sites(unary, binary)
    names = [segment for segment, _ in segments(unary, binary)]
    name = name or f"array_{unit}_w{tech.nm(w)}_l{tech.nm(l)}_b{unary}_{binary}{'' if centroid else '_plain'}"

    cell = Cell(name)
    cell.sites = [list(row) for row in sites]
    cell.centroids = centroids(sites)

    # Rows: a ring row, the inner rows framed by a dummy at each end, a ring row
    columns = len(sites[0]) + 2
    reach = tech.snap((len(names) + 1) * (BUS + BUS_GAP) + BUS_GAP)
    ring = [None] * columns
    ring_row = _draw_row(f"{name}_ring", unit, w, l, ring, rail_nets(sites, unary, ring), reach)
    rows = [ring_row]
    for index, line in enumerate(sites, 1):
        drains = [None] + [None if site == SPARE else site for site in line] + [None]
        rows.append(_draw_row(f"{name}_row{index}", unit, w, l, drains, rail_nets(sites, unary, drains), reach))
    rows.append(ring_row)

    # Every row at the same pitch, its diffusion's lower-left corner at x = 0
    top = max(child.boundary.top for child, _, _ in rows)
    pitch = tech.snap(top - min(child.boundary.bottom for child, _, _ in rows))
    placed, gates = [], {segment: [] for segment in names}
    for index, (child, row, boxes) in enumerate(rows):
        box = child.boundary
        spot = cell.place(child, box.left, tech.snap(box.bottom - index * pitch))
        placed.append((spot, row))
        for segment, found in boxes.items():
            gates[segment] += [spot.box(gate) for gate in found]
    cell.match("array", unit, tech.snap(w), tech.snap(l), gates)

    # Drain and source buses at the right end of the rails
    _, first = placed[0][1].rails[0]
    right = tech.snap(first.right - reach)
    stack = via_stack("met2", "met3", BUS, ROW_RAIL)
    buses = {}
    for index, net in enumerate(names + ["s"]):
        x = tech.snap(right + BUS_GAP + index * (BUS + BUS_GAP))
        rails = [spot.box(rail) for spot, row in placed for rail_net, rail in row.rails if rail_net == net]
        for rail in rails:
            place_stack(cell, stack, x, rail.bottom)
        buses[net] = cell.rect("met3", x, min(rail.bottom for rail in rails), tech.snap(x + BUS),
                               max(rail.top for rail in rails))

    # Gate bus over the dummy column at the left
    pads = [spot.port("g")[1] for spot, _ in placed if "g" in spot.child.ports]
    buses["g"] = cell.rect("met3", pads[0].left, min(pad.bottom for pad in pads), pads[0].right,
                           max(pad.top for pad in pads))

    # Bulk: the tap straps joined at their left ends
    straps = [spot.port("b")[1] for spot, _ in placed]
    strip = db.DBox(straps[0].left, straps[-1].bottom, tech.snap(straps[0].left + STRIP), straps[0].top)
    cell.rect("met1", strip.left, strip.bottom, strip.right, strip.top)
    if tech.DEVICES[unit]["type"] == "p":
        wells = [spot.box(db.Region(spot.child.top.begin_shapes_rec(spot.child.layer("nwell"))).bbox().to_dtype(tech.DBU))
                 for spot, _ in placed]
        cell.rect("nwell", min(box.left for box in wells), min(box.bottom for box in wells),
                  max(box.right for box in wells), max(box.top for box in wells))

    for net in names + ["g", "s"]:
        cell.port(net, "met3", buses[net])
    cell.port("b", "met1", strip)
    return cell
