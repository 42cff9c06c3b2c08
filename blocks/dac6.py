# ============================================================================
# dac6.py    Six-bit segmented current-steering bias DAC
# ============================================================================
"""Writes build/dac6.gds, build/dac6.spice and the lists of the dac6 block.

The sizes come from blocks/sizing.toml. Layout and netlist come from the
same calls: the source array with its dummy ring and n-well ring, one
column a segment below it (cascode, switch to iout, switch to the dump
node, the driver's PMOS), the drivers' NMOS in a substrate ring at the
bottom, and the bias above the array.

Usage: python3 blocks/dac6.py [BUILD]   (default build/)
"""

import sys
import tomllib
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from roadbed import Cell, RoadbedError, array, guard_ring, mirror, mos, place_stack, source_array, tech, via_stack  # noqa: E402
from roadbed.tech import snap  # noqa: E402

SIZES = ROOT / "blocks" / "sizing.toml"
BITS  = (3, 3)
LINES = [f"t{k}" for k in range(1, 8)] + ["b0", "b1", "b2"]
PORTS = ["vdd", "vss", "iref"] + LINES + ["iout"]

# The study does not size the drivers. Each drives at most eight 1/0.35
# switch gates (about 25 fF), so minimum-length inverters are used.
DRIVER_P = ("pfet_01v8_lvt", 1.0, 0.35)
DRIVER_N = ("nfet_01v8", 0.42, 0.15)

RAIL     = 0.40    # device rails, tall enough for a via2 pad
TRACK    = 0.60    # met3 and met4 tracks and their via pads
SPACE    = 0.30    # m3.2 and m4.2
PITCH    = TRACK + SPACE
CHANNEL  = 0.40    # met4 drain tracks between the array and the cascodes
ROW_GAP  = 0.80    # between the drawn shapes of neighbouring rows
PAD_RISE = RAIL - 0.23     # a gate's via pad stands this far above its 0.23 um gate line
EDGE     = 0.60    # pins and spines inside the block edge
IMPLANT_GAP = 0.70 # between tap rows side by side: nsd.2 past both implants
RING_GAP   = 0.51  # guard ring inside its enclosed box, as roadbed.ring draws it
RING_WIDTH = 0.33

DRAWN = ("diff", "tap", "poly", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4")


# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

def read_sizes(path=SIZES):
    """The [dac] table of blocks/sizing.toml, each device as (model, w, l, fingers)."""
    path = Path(path)
    if not path.is_file():
        raise RoadbedError(f"{path} is missing; run make sizing")
    try:
        table = tomllib.loads(path.read_text())["dac"]
        devices = {name: (table[name]["model"], table[name]["w"], table[name]["l"], table[name]["fingers"])
                   for name in ("source", "cascode", "switch", "reference", "vcasc_diode")}
        return dict(devices, replica_units=table["replica_units"], lsb_na=table["lsb_na"], iref_ua=table["iref_ua"])
    except (KeyError, TypeError, tomllib.TOMLDecodeError) as fault:
        raise RoadbedError(f"{path} has no usable [dac] table: {fault}") from None


def segments(bits=BITS):
    """(segment, units, line) of every segment of the array, unary first; u<k> is driven by t<k>."""
    return [(name, units, "t" + name[1:] if name.startswith("u") else name)
            for name, units in array.segments(*bits)]


# ----------------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------------

def extent(cell, layers=DRAWN):
    """Box of a cell's shapes on the given layers, in its own um."""
    box = db.DBox()
    for layer in layers:
        found = db.Region(cell.top.begin_shapes_rec(cell.layer(layer))).bbox()
        if not found.empty():
            box += found.to_dtype(tech.DBU)
    return box


def device(size, fingers=None, name=None):
    model, w, l, count = size
    return mos(model, w, l, fingers=fingers or count, name=name, rail_height=RAIL)


class Wiring:
    """Places cells by their own origin and draws the straight wires and via stacks between them."""

    def __init__(self, top):
        self.top = top

    def put(self, child, x, y, nets=None):
        box = child.boundary
        return self.top.place(child, snap(x + box.left), snap(y + box.bottom), nets=nets)

    def rect(self, layer, x0, y0, x1, y1):
        return self.top.rect(layer, snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))

    def stack(self, bottom, upper, x, y, w=TRACK, h=RAIL):
        place_stack(self.top, via_stack(bottom, upper, w, h), snap(x), snap(y))
        return db.DBox(snap(x), snap(y), snap(x + w), snap(y + h))

    def track(self, layer, x, y0, y1):
        """A vertical TRACK-wide wire from y0 to y1."""
        return self.rect(layer, x, y0, x + TRACK, y1)

    def rail_to(self, box, x, upper="met3"):
        """Carries a met2 rail sideways to a track at x and drops a via stack up to `upper` there."""
        self.rect("met2", min(box.left, x), box.bottom, max(box.right, x + TRACK), box.top)
        return self.stack("met2", upper, x, box.bottom, h=box.height())

    def gate_to(self, box, x, upper="met3"):
        """Carries a 0.23 um met1 gate line sideways to x and drops a via stack up to `upper` there."""
        self.rect("met1", min(box.left, x), box.bottom, max(box.right, x + TRACK), box.top)
        return self.stack("met1", upper, x, box.bottom)

    def rail_and_strap(self, rail, strap, x, upper="met4"):
        """Carries a source rail and the tap strap below it, one net, to x and joins both to one via stack."""
        self.rect("met2", min(rail.left, x), rail.bottom, max(rail.right, x + TRACK), rail.top)
        self.rect("met1", min(strap.left, x), strap.bottom, max(strap.right, x + TRACK), strap.top)
        return self.stack("met1", upper, x, strap.bottom, h=snap(rail.top - strap.bottom))


# ----------------------------------------------------------------------------
# Segment rows
# ----------------------------------------------------------------------------

def column_cells(sizes):
    """The four PMOS cells of each segment size, from the top: cascode, two switches, driver PMOS."""
    cells = {}
    for _, units, _ in segments():
        cells[units] = (device(sizes["cascode"], units, f"dac6_cascode{units}"),
                        device(sizes["switch"], units, f"dac6_switch{units}"),
                        device(sizes["switch"], units, f"dac6_switch{units}"),
                        device((*DRIVER_P, 1), 1, "dac6_inv_p"))
    return cells


def columns(order, cells, left, right):
    """Body right edge of each column, the columns spread evenly from left to right."""
    widths = [max(extent(cell).width() for cell in cells[units]) for _, units in order]
    gaps = len(order) * (3 * PITCH + SPACE)
    spare = right - left - sum(widths) - gaps
    if spare < 0:
        raise RoadbedError(f"the segment columns need {sum(widths) + gaps:.2f} um, {-spare:.2f} um more than the array")
    extra = spare / len(order)
    edges, x = [], left
    for width in widths:
        x = snap(x + width)
        edges.append(x)
        x = snap(x + 3 * PITCH + SPACE + extra)
    return edges


def drivers_n(order, edges, wire_x):
    """The drivers' NMOS devices under their columns, in one substrate ring; ports vss and each line and its complement."""
    cell = Cell("dac6_drivers")
    local = Wiring(cell)
    nfet = device((*DRIVER_N, 1), 1, "dac6_inv_n")
    body = extent(nfet)
    placed = []
    for (segment, _, line), edge in zip(order, edges):
        spot = local.put(nfet, edge - body.right, 0, {"d": f"{line}_n", "g": line, "s": "vss", "b": "vss"})
        placed.append((line, spot, edge))

    # Sources and taps run through; the line and its complement go up on tracks 1 and 3
    for (_, left, _), (_, right, _) in zip(placed, placed[1:]):
        for port in ("s", "b"):
            a, b = left.port(port)[1], right.port(port)[1]
            local.rect("met2" if port == "s" else "met1", a.right, a.bottom, b.left, a.top)
    ports = {}
    for line, spot, edge in placed:
        ports[line] = local.gate_to(spot.port("g")[1], wire_x(edge, 0))
        ports[f"{line}_n"] = local.rail_to(spot.port("d")[1], wire_x(edge, 2))

    # Sources tied to the taps at the left end, where the ring joins them
    first = placed[0][1]
    source, strap = first.port("s")[1], first.port("b")[1]
    x = snap(source.left - 1.0)
    local.rect("met2", x, source.bottom, source.left, source.top)
    local.rect("met1", x, strap.bottom, strap.left, strap.top)
    local.stack("met1", "met2", x, strap.bottom, h=snap(source.top - strap.bottom))
    cell.port("vss", "met1", db.DBox(x, strap.bottom, strap.left, strap.top))
    for line, _, _ in placed:
        cell.port(line, "met3", ports[line])
        cell.port(f"{line}_n", "met3", ports[f"{line}_n"])
    return guard_ring(cell, "psub_tap", net="vss")


# ----------------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------------

def dac6(sizes):
    model, w, l, fingers = sizes["reference"]
    if fingers % 2:
        raise RoadbedError(f"reference fingers={fingers} must be even for the mirror's two-finger units")

    top = Cell("dac6")
    wiring = Wiring(top)
    source, cascode, switch = sizes["source"], sizes["cascode"], sizes["switch"]

    # Source array, its boundary's lower-left corner at the origin for now
    unit_model, unit_w, unit_l, _ = source
    cells_array = guard_ring(source_array(unit_model, unit_w, unit_l, bits=BITS, centroid=True, name="dac6_array"),
                             "nwell_tap")
    array_box = cells_array.boundary
    left, right = 0.0, snap(array_box.width())

    # Spines on met4 left of the array: vcasc, vss, vdd from the outside in.
    # vdd is innermost because its strap to the source bus runs right.
    spine = {net: snap(-(3 - index) * PITCH) for index, net in enumerate(("vcasc", "vss", "vdd"))}

    # Columns from the left: the binary segments, then u1 to u7, so that the
    # wide u7 column lies under the array's drain buses
    order = [seg for seg in segments() if not seg[0].startswith("u")][::-1] + \
            [seg for seg in segments() if seg[0].startswith("u")]
    cells = column_cells(sizes)
    column_order = [(name, units) for name, units, _ in order]
    edges = columns(column_order, cells, snap(left + EDGE), snap(right - EDGE))

    def wire_x(edge, index):
        return snap(edge + SPACE + index * PITCH)

    # Drivers' NMOS at the bottom
    drivers = drivers_n(order, edges, wire_x)
    dbox = drivers.boundary
    nets = {"vss": "vss"}
    for _, _, line in order:
        nets[line], nets[f"{line}_n"] = line, f"{line}_n"
    placed_drivers = top.place(drivers, dbox.left, dbox.bottom, nets=nets)
    floor = extent(drivers).top

    # PMOS rows from the bottom up: driver PMOS, dump switch, output switch, cascode
    rows = []
    for index in (3, 2, 1, 0):
        body = max((extent(cells[units][index]) for units in {u for _, u, _ in order}), key=lambda box: box.top)
        bottom = min(extent(cells[units][index]).bottom for _, units, _ in order)
        y = snap(floor + ROW_GAP - bottom)
        rows.append((index, y))
        floor = snap(y + body.top + PAD_RISE)
    row_y = dict(rows)

    spots = {}
    for (segment, units, line), edge in zip(order, edges):
        c = f"c_{segment}"
        nets_of = [
            {"d": c, "g": "vcasc", "s": f"a_{segment}", "b": "vdd"},
            {"d": "iout", "g": f"{line}_n", "s": c, "b": "vdd"},
            {"d": "vss", "g": line, "s": c, "b": "vdd"},
            {"d": f"{line}_n", "g": line, "s": "vdd", "b": "vdd"},
        ]
        for index, cell in enumerate(cells[units]):
            body = extent(cell)
            spots[segment, index] = wiring.put(cell, edge - body.right, row_y[index], nets_of[index])

    # Common nets run through each row: vcasc gates, iout and dump rails, driver sources, taps
    common = {0: ("g", "b"), 1: ("d", "b"), 2: ("d", "b"), 3: ("s", "b")}
    for index, ports in common.items():
        for (first, _, _), (second, _, _) in zip(order, order[1:]):
            for port in ports:
                layer, a = spots[first, index].port(port)
                _, b = spots[second, index].port(port)
                wiring.rect(layer, a.right, a.bottom, b.left, a.top)

    # Per column: track 1 carries a_x into the cascode and the line, track 2
    # the cascode drain to both switches, track 3 the complement
    taps = {}
    for (segment, units, line), edge in zip(order, edges):
        one, two, three = (wire_x(edge, index) for index in range(3))
        a = wiring.rail_to(spots[segment, 0].port("s")[1], one)
        c_top = wiring.rail_to(spots[segment, 0].port("d")[1], two)
        wiring.rail_to(spots[segment, 1].port("s")[1], two)
        c_low = wiring.rail_to(spots[segment, 2].port("s")[1], two)
        wiring.track("met3", two, c_low.bottom, c_top.top)
        n_top = wiring.gate_to(spots[segment, 1].port("g")[1], three)
        wiring.rail_to(spots[segment, 3].port("d")[1], three)
        n_low = placed_drivers.port(f"{line}_n")[1]
        wiring.track("met3", three, n_low.bottom, n_top.top)
        l_top = wiring.gate_to(spots[segment, 2].port("g")[1], one)
        wiring.gate_to(spots[segment, 3].port("g")[1], one)
        taps[segment] = (a, l_top)

    # Lines leave at the bottom edge
    block_bottom = snap(extent(drivers).bottom - EDGE)
    pins = {}
    for (segment, _, line), edge in zip(order, edges):
        one = wire_x(edge, 0)
        wiring.track("met3", one, block_bottom, taps[segment][1].top)
        pins[line] = db.DBox(one, block_bottom, snap(one + TRACK), snap(block_bottom + TRACK))

    # Drain channel: one met4 track a segment, every track as long as the
    # longest. u7's column lies under the drain buses, so it takes the lowest
    # track and no drain drop crosses a bus coming down.
    cascode_top = floor
    channel = {}
    tracks = [seg for seg in order if seg[0] == "u7"] + [seg for seg in order if seg[0] != "u7"]
    for number, (segment, _, _) in enumerate(tracks):
        channel[segment] = snap(cascode_top + ROW_GAP + number * (CHANNEL + SPACE))
    channel_top = snap(max(channel.values()) + CHANNEL + ROW_GAP)

    placed_array = top.place(cells_array, left, channel_top,
                             nets=dict({name: f"a_{name}" for name, _, _ in segments()}, g="vbp", s="vdd", b="vdd"))
    buses = {name: placed_array.port(name)[1] for name, _, _ in segments()}
    ones = [wire_x(edge, 0) for edge in edges]
    reach = (min(min(ones), min(box.left for box in buses.values())),
             max(max(ones), max(box.left for box in buses.values())) + TRACK)
    for (segment, _, _), one in zip(order, ones):
        y = channel[segment]
        bus = buses[segment]
        wiring.rect("met4", reach[0], y, reach[1], y + CHANNEL)
        wiring.track("met3", bus.left, y, bus.bottom)
        wiring.stack("met3", "met4", bus.left, y, h=CHANNEL)
        wiring.stack("met3", "met4", one, y, h=CHANNEL)
        wiring.track("met3", one, taps[segment][0].bottom, y + CHANNEL)

    # One n-well over the four PMOS rows
    wells = [spot.box(extent(spot.child, ("nwell",))) for spot in spots.values()]
    well = db.DBox()
    for box in wells:
        well += box
    wiring.rect("nwell", well.left, well.bottom, well.right, well.top)

    # Rows to the spines: cascode gates to vcasc, taps and driver sources to
    # vdd, dump drains to vss; the output switches' drains leave at the right
    first = order[0][0]
    links = {"vcasc": [], "vdd": [], "vss": []}
    links["vcasc"].append(wiring.gate_to(spots[first, 0].port("g")[1], spine["vcasc"], "met4"))
    for index in range(3):
        links["vdd"].append(wiring.gate_to(spots[first, index].port("b")[1], spine["vdd"], "met4"))
    links["vdd"].append(wiring.rail_and_strap(spots[first, 3].port("s")[1], spots[first, 3].port("b")[1], spine["vdd"]))
    links["vss"].append(wiring.rail_to(spots[first, 2].port("d")[1], spine["vss"], "met4"))
    joint = placed_drivers.port("vss")[1]
    links["vss"].append(wiring.gate_to(joint, spine["vss"], "met4"))

    last = order[-1][0]
    out = spots[last, 1].port("d")[1]
    edge_right = snap(right - EDGE / 2)
    wiring.rect("met2", out.right, out.bottom, edge_right, out.top)
    pins["iout"] = ("met2", db.DBox(snap(edge_right - TRACK), out.bottom, edge_right, out.top))

    # Array ring and sources to vdd: the ring's left side to the spine, a met4
    # strap from the spine to the top of the source bus
    ring = placed_array.box(db.DBox(*cells_array.rings[-1]["enclosed"]))
    band = snap(ring.left - RING_GAP - RING_WIDTH)
    middle = snap(ring.center().y)
    links["vdd"].append(wiring.stack("met1", "met4", spine["vdd"], middle))
    wiring.rect("met1", spine["vdd"], middle, band + RING_WIDTH, middle + RAIL)
    sources = placed_array.port("s")[1]
    y = snap(sources.top - RAIL)
    wiring.rect("met4", spine["vdd"], y, sources.right, sources.top)
    wiring.stack("met3", "met4", sources.left, y)
    links["vdd"].append(db.DBox(spine["vdd"], y, sources.right, sources.top))

    # Bias above the array
    bias = bias_rows(sizes, wiring, placed_array, spine, snap(extent_in(top, placed_array).top))
    for net, boxes in bias["links"].items():
        links[net] += boxes
    pins["iref"] = ("met3", bias["iref"])
    block_top = bias["top"]

    # Spines, from the bottom edge to their highest link
    for net, boxes in links.items():
        high = max(box.top for box in boxes)
        low = block_bottom if net in ("vdd", "vss") else min(box.bottom for box in boxes)
        wiring.track("met4", spine[net], low, high)
        if net in ("vdd", "vss"):
            pins[net] = ("met4", db.DBox(spine[net], block_bottom, snap(spine[net] + TRACK), snap(block_bottom + TRACK)))

    # Matched groups. The array's units and the vbp replica's units set the
    # unit current together, and the iref mirror its reference; the mirror
    # brings its own group. Cascodes and switches set no current, so they
    # form no matched group and may see unequal diffusion stress.
    gates = {}
    for rule in cells_array.stress:
        for segment, boxes in rule["devices"].items():
            gates[segment] = [placed_array.box(db.DBox(*box)) for box in boxes]
    gates["replica"] = bias["replica_gates"]
    top.match("array", unit_model, snap(unit_w), snap(unit_l), gates)

    # Pins, in the order of the subcircuit
    for name in PORTS:
        layer, box = pins[name] if isinstance(pins[name], tuple) else ("met3", pins[name])
        top.port(name, layer, box)
    return top


def extent_in(top, spot):
    """Box of a placed child's drawn shapes in the parent."""
    return spot.box(extent(spot.child))


# ----------------------------------------------------------------------------
# Bias
# ----------------------------------------------------------------------------

def gate_box(spot):
    """The one gate of a placed single-finger cell, in the parent."""
    child = spot.child
    poly = db.Region(child.top.begin_shapes_rec(child.layer("poly")))
    diff = db.Region(child.top.begin_shapes_rec(child.layer("diff")))
    return spot.box((poly & diff).bbox().to_dtype(tech.DBU))


def bias_rows(sizes, wiring, placed_array, spine, floor):
    """The vbp replica and vcasc diode above the array, and beside them the iref mirror with the vcasc copy.

    Returns the boxes that join each spine, the iref pin, the block's top
    edge and the gates of the replica's units.
    """
    top = wiring.top
    links = {"vcasc": [], "vdd": [], "vss": []}
    replica = sizes["replica_units"]
    if replica % 2:
        raise RoadbedError(f"replica_units={replica} must be even for the replica's two rows")
    half = replica // 2
    unit = device(sizes["source"], 1, "dac6_unit")
    diode = device(sizes["vcasc_diode"], None, "dac6_vcasc_diode")
    cascode = device(sizes["cascode"], replica, f"dac6_cascode{replica}")
    switch = device(sizes["switch"], replica, f"dac6_switch{replica}")
    unit_nets = {"d": "ra", "g": "vbp", "s": "vdd", "b": "vdd"}

    # Lower row: diode, half the units, cascode, switch to vbp, switch to vss,
    # each followed by the tracks of its gap
    gbus = placed_array.port("g")[1]
    row = [(diode, {"d": "vcasc", "g": "vcasc", "s": "vdd", "b": "vdd"}, 0)]
    row += [(unit, unit_nets, 0)] * (half - 1) + [(unit, unit_nets, 2)]
    row += [(cascode, {"d": "rb", "g": "vcasc", "s": "ra", "b": "vdd"}, 2),
            (switch, {"d": "vbp", "g": "vss", "s": "rb", "b": "vdd"}, 2),
            (switch, {"d": "vss", "g": "vdd", "s": "rb", "b": "vdd"}, 1)]
    bottom = min(extent(cell).bottom for cell, _, _ in row)
    y = snap(floor + ROW_GAP - bottom)
    x = snap(gbus.right + SPACE)
    spots = []
    for cell, nets, tracks in row:
        body = extent(cell)
        spots.append(wiring.put(cell, x - body.left, y, nets))
        x = snap(x + body.width() + (SPACE + tracks * PITCH if tracks else IMPLANT_GAP))
    diode_spot, lower = spots[0], spots[1:1 + half]
    cascode_spot, on_spot, off_spot = spots[1 + half:]

    # Upper row: the other half of the units over the first
    body = extent(unit)
    y_up = snap(y + body.top + PAD_RISE + ROW_GAP - body.bottom)
    upper = [wiring.put(unit, extent_in(top, spot).left - body.left, y_up, unit_nets) for spot in lower]
    units = lower + upper

    def gap_x(spot, index):
        return snap(extent_in(top, spot).right + SPACE + index * PITCH)

    def through(pairs, ports):
        for left_spot, right_spot in pairs:
            for port in ports:
                layer, a = left_spot.port(port)
                _, b = right_spot.port(port)
                wiring.rect(layer, a.right, a.bottom, b.left, a.top)

    # Sources and taps vdd along each row, taps on to the switches; each
    # row's drains ra and gates vbp run through
    through(zip(spots[:1 + half], spots[1:1 + half]), ("s", "b"))
    through(zip(spots[half:], spots[1 + half:]), ("b",))
    for units_row in (lower, upper):
        through(zip(units_row, units_row[1:]), ("d", "g"))
    through(zip(upper, upper[1:]), ("s", "b"))

    # Diode to the vcasc spine; the sources and taps of both rows to vdd
    links["vcasc"].append(wiring.rail_to(diode_spot.port("d")[1], spine["vcasc"], "met4"))
    links["vcasc"].append(wiring.gate_to(diode_spot.port("g")[1], spine["vcasc"], "met4"))
    for first in (diode_spot, upper[0]):
        links["vdd"].append(wiring.rail_and_strap(first.port("s")[1], first.port("b")[1], spine["vdd"]))

    # After the units: their gates on one track, ra on the next down into the cascode
    vbp_x, ra_x = gap_x(lower[-1], 0), gap_x(lower[-1], 1)
    vbp_pads = [wiring.gate_to(spot.port("g")[1], vbp_x) for spot in (lower[-1], upper[-1])]
    ra_pads = [wiring.rail_to(spot.port("d")[1], ra_x) for spot in (lower[-1], upper[-1])]
    ra_pads.append(wiring.rail_to(left_end(cascode_spot.port("s")[1]), ra_x))
    wiring.track("met3", ra_x, min(pad.bottom for pad in ra_pads), max(pad.top for pad in ra_pads))

    # After the cascode: rb into the first switch, and the cascode's gate up to met4
    rb_x, vcasc_x = gap_x(cascode_spot, 0), gap_x(cascode_spot, 1)
    rb_top = wiring.rail_to(cascode_spot.port("d")[1], rb_x)
    rb_low = wiring.rail_to(left_end(on_spot.port("s")[1]), rb_x)
    wiring.track("met3", rb_x, rb_low.bottom, rb_top.top)
    through([(on_spot, off_spot)], ("s",))
    vcasc_gate = cascode_spot.port("g")[1]

    # Between the switches: vbp from the first's drain, vss to the second's
    # drain and the first's gate
    on_x, vss_x = gap_x(on_spot, 0), gap_x(on_spot, 1)
    on_pad = wiring.rail_to(on_spot.port("d")[1], on_x)
    vss_low = wiring.rail_to(left_end(off_spot.port("d")[1]), vss_x)
    wiring.gate_to(on_spot.port("g")[1], vss_x)

    # Second switch's gate to its own tap
    tie_x = gap_x(off_spot, 0)
    tie_top = wiring.gate_to(off_spot.port("g")[1], tie_x)
    tie_low = wiring.gate_to(off_spot.port("b")[1], tie_x)
    wiring.track("met3", tie_x, tie_low.bottom, tie_top.top)

    # One n-well over both rows, down onto the array's
    well = db.DBox()
    for spot in spots + upper:
        well += spot.box(extent(spot.child, ("nwell",)))
    array_well = placed_array.box(extent(placed_array.child, ("nwell",)))
    wiring.rect("nwell", well.left, snap(array_well.top - 1.0), well.right, well.top)

    # NMOS beside the PMOS rows, in one substrate ring clear of the n-wells
    clear = snap(max(well.right, tie_x + TRACK) + 2 * PITCH)
    nmos, ports = bias_nmos(sizes, clear, snap(array_well.top + ROW_GAP))
    top.place(nmos, nmos.boundary.left, nmos.boundary.bottom)

    # Three met4 lines over the rows, from the bottom: vss and vcasc from
    # their spines, which end there, and vbp from the array's gate bus. The
    # vdd spine ends below the lowest of them. vcasc runs at the cascode's
    # gate, or higher on a met3 riser where a tall unit lifts the vdd spine.
    vdd_top = max(box.top for box in links["vdd"])
    vcasc_y = max(vcasc_gate.bottom, snap(vdd_top + SPACE + RAIL + SPACE))
    if vcasc_y == vcasc_gate.bottom:
        vcasc_pad = wiring.gate_to(vcasc_gate, vcasc_x, "met4")
    else:
        riser = wiring.gate_to(vcasc_gate, vcasc_x)
        wiring.track("met3", vcasc_x, riser.bottom, vcasc_y + RAIL)
        vcasc_pad = wiring.stack("met3", "met4", vcasc_x, vcasc_y)
    vss_y = snap(vcasc_y - RAIL - SPACE)
    vbp_y = snap(max(vcasc_y + RAIL + SPACE, max(extent_in(top, spot).top for spot in upper) - RAIL))
    if vdd_top + SPACE > vss_y:
        raise RoadbedError("the vdd spine reaches the vss line over the bias rows")

    wiring.rect("met4", spine["vcasc"], vcasc_y, ports["vcasc"].right, vcasc_y + RAIL)
    wiring.track("met3", ports["vcasc"].left, ports["vcasc"].bottom, vcasc_y + RAIL)
    wiring.stack("met3", "met4", ports["vcasc"].left, vcasc_y)
    links["vcasc"].append(db.DBox(spine["vcasc"], vcasc_y, snap(spine["vcasc"] + TRACK), vcasc_y + RAIL))

    wiring.rect("met4", spine["vss"], vss_y, ports["vss"].right, vss_y + RAIL)
    for low in (vss_low, ports["vss"]):
        wiring.track("met3", low.left, low.bottom, vss_y + RAIL)
        wiring.stack("met3", "met4", low.left, vss_y)
    links["vss"].append(db.DBox(spine["vss"], vss_y, snap(spine["vss"] + TRACK), vss_y + RAIL))

    wiring.rect("met4", gbus.left, vbp_y, ports["vbp"].right, vbp_y + RAIL)
    wiring.track("met3", gbus.left, gbus.top, vbp_y + RAIL)
    for track_x, low in ((gbus.left, None), (vbp_x, vbp_pads[0]), (on_x, on_pad), (ports["vbp"].left, ports["vbp"])):
        if low is not None:
            wiring.track("met3", track_x, min(low.bottom, vbp_y), max(low.top, vbp_y + RAIL))
        wiring.stack("met3", "met4", track_x, vbp_y)
    wiring.track("met3", vbp_x, vbp_pads[0].bottom, vbp_pads[1].top)

    # The benches read vbp and vcasc inside the block, so the lines carry
    # their names into the extraction even when LVS cannot match the nets
    top.label("vbp", "met4", db.DBox(gbus.left, vbp_y, ports["vbp"].right, vbp_y + RAIL))
    top.label("vcasc", "met4", db.DBox(spine["vcasc"], vcasc_y, ports["vcasc"].right, vcasc_y + RAIL))

    # iref up to the top edge
    edge_top = snap(max(vbp_y + RAIL, extent(nmos).top, max(extent_in(top, spot).top for spot in upper)) + EDGE)
    iref = ports["iref"]
    wiring.track("met3", iref.left, iref.bottom, edge_top)
    pin = db.DBox(iref.left, snap(edge_top - TRACK), iref.right, edge_top)
    return {"links": links, "iref": pin, "top": edge_top, "replica_gates": [gate_box(spot) for spot in units]}


def left_end(box):
    """A rail's left end, for carrying it to a track on its left."""
    return db.DBox(box.left, box.bottom, box.left, box.top)


def tie(wiring, rail, strap, x):
    """Ties a source rail to the tap strap below it through a met2 jog and a via at x, left of both."""
    wiring.rect("met2", x, rail.bottom, rail.left, rail.top)
    wiring.rect("met2", x, strap.bottom, x + TRACK, rail.top)
    wiring.rect("met1", x, strap.bottom, strap.left, strap.top)
    wiring.stack("met1", "met2", x, strap.bottom)


def bias_nmos(sizes, x, floor):
    """The iref mirror with the vcasc copy over its left end, in one substrate ring right of x and above floor.

    Tracks at the left carry the copy's drain (vcasc) and its gate with the
    mirror's reference (iref); the mirror's output leaves on a track at its
    right (vbp). The ring's left side carries a via pad for vss.
    """
    model, w, l, fingers = sizes["reference"]
    reference = mirror(model, w, l, ratio=(1, 1), fingers=fingers, dummies=True, name="dac6_ref", rail_height=RAIL)
    copy = device(sizes["reference"], 1, "dac6_vcasc_copy")
    cell = Cell("dac6_bias_n")
    local = Wiring(cell)
    copy_body, ref_body = extent(copy), extent(reference)

    # Left column of tracks and ties, then the mirror
    vcasc_x = snap(x + RING_WIDTH + RING_GAP)
    tie_copy = snap(vcasc_x + PITCH)
    iref_x = snap(tie_copy + PITCH)
    tie_ref = snap(iref_x + PITCH)
    ref_x = snap(tie_ref + PITCH)
    base = snap(floor + RING_WIDTH + RING_GAP - ref_body.bottom)
    ref_spot = local.put(reference, ref_x - ref_body.left, base,
                         {"d_ref": "iref", "d_out1": "vbp", "s": "vss", "b": "vss"})
    tie(local, ref_spot.port("s")[1], ref_spot.port("b")[1], tie_ref)

    # Copy over the mirror's left end
    up = snap(base + ref_body.top + PAD_RISE + ROW_GAP - copy_body.bottom)
    copy_spot = local.put(copy, ref_x - copy_body.left, up, {"d": "vcasc", "g": "iref", "s": "vss", "b": "vss"})
    tie(local, copy_spot.port("s")[1], copy_spot.port("b")[1], tie_copy)
    vcasc = local.rail_to(left_end(copy_spot.port("d")[1]), vcasc_x)

    # iref: the copy's gate and the mirror's reference rail
    iref_top = local.gate_to(left_end(copy_spot.port("g")[1]), iref_x)
    iref_low = local.rail_to(left_end(ref_spot.port("d_ref")[1]), iref_x)
    local.track("met3", iref_x, iref_low.bottom, iref_top.top)

    # The two taps joined down the copy's tie
    a, b = copy_spot.port("b")[1], ref_spot.port("b")[1]
    local.rect("met1", tie_copy, b.bottom, snap(tie_copy + TRACK), a.top)
    local.rect("met1", tie_copy, b.bottom, tie_ref, b.top)

    # Mirror output on a track at its right
    out_x = snap(extent_in(cell, ref_spot).right + SPACE)
    out = local.rail_to(ref_spot.port("d_out1")[1], out_x)

    strap = copy_spot.port("b")[1]
    cell.port("vss", "met1", db.DBox(tie_copy, strap.bottom, strap.left, strap.top))
    cell.port("vcasc", "met3", vcasc)
    cell.port("iref", "met3", iref_top)
    cell.port("vbp", "met3", out)
    guard_ring(cell, "psub_tap", net="vss")

    # A via pad on the ring's left side, for the vss line above
    inner = db.DBox(*cell.rings[-1]["enclosed"]).enlarged(RING_GAP, RING_GAP)
    band = snap(inner.left - RING_WIDTH / 2 - TRACK / 2)
    pad = local.stack("met1", "met3", band, snap(inner.center().y - RAIL / 2))
    return cell, {"vss": pad, "vcasc": vcasc, "iref": iref_top, "vbp": out}


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def main(build):
    build = Path(build)
    cell = dac6(read_sizes())
    gds = cell.write(build / "dac6.gds")
    spice = cell.netlist(build / "dac6.spice")
    (build / "dac6.list").write_text(f"{spice}\n")
    (build / "dac6.rings").write_text(f"{gds}\n" if cell.rings else "")
    (build / "dac6.stress").write_text(f"{gds}\n" if cell.stress else "")
    box = cell.boundary
    print(f"dac6         {box.width():7.2f} x {box.height():6.2f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build")
