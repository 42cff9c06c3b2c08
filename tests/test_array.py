# ============================================================================
# test_array.py    Source array sites, nets, centroids and refusals
# ============================================================================

import json
from collections import Counter

import klayout.db as db
import pytest
from conftest import Drawn

from roadbed import RoadbedError, guard_ring, source_array, tech
from roadbed.array import SPARE, centred_sites, check_bits, grid_shape, plain_sites, rail_nets, segments
from roadbed.checks import netlists, rings, stress

UNARY    = [f"u{index}" for index in range(1, 8)]
BINARY   = ["b2", "b1", "b0"]
ALL_BITS = [(m, n - m) for n in range(1, 9) for m in range(n + 1) if n - m > 0 or m == 1]


# ----------------------------------------------------------------------------
# Drawn once a module
# ----------------------------------------------------------------------------

def written(cell, folder):
    gds = cell.write(folder / f"{cell.name}.gds")
    spice = cell.netlist(folder / f"{cell.name}.spice")
    return {"cell": cell, "gds": gds, "spice": spice, "drawn": Drawn(gds)}


@pytest.fixture(scope="module")
def user(tmp_path_factory):
    """The user's call as typed, written bare and again inside its ring."""
    folder = tmp_path_factory.mktemp("array")
    a = source_array(unit='pfet_01v8_lvt', w=2, l=2, bits=(3, 3), centroid=True)
    bare = written(a, folder / "bare")
    ports = list(a.subckt.ports)
    guard_ring(a, kind='nwell_tap')
    return {"bare": bare, "ringed": written(a, folder / "ringed"), "ports": ports}


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    folder = tmp_path_factory.mktemp("small")
    return written(source_array("pfet_01v8_lvt", w=0.84, l=1, bits=(2, 1), name="small"), folder)


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    folder = tmp_path_factory.mktemp("plain")
    return written(source_array("nfet_01v8_lvt", w=0.42, l=0.35, bits=(2, 2), centroid=False, name="plain"), folder)


# ----------------------------------------------------------------------------
# Reading back
# ----------------------------------------------------------------------------

def flat_devices(path):
    """Kit device lines of a written netlist, flattened into the top subcircuit: (d, g, s, b) nets."""
    bodies, order = {}, []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            name, ports, body = words[1], words[2:], []
            bodies[name] = (ports, body)
            order.append(name)
        elif words[0].startswith("X"):
            body.append(words)

    def expand(name, nets):
        ports, body = bodies[name]
        found = []
        for words in body:
            if any(word.startswith(tech.PREFIX) for word in words):
                found.append(tuple(nets.get(net, net) for net in words[1:5]) + (words[6:],))
            else:
                child = words[-1]
                found += expand(child, dict(zip(bodies[child][0], (nets.get(net, net) for net in words[1:-1]))))
        return found

    top = order[-1]
    return expand(top, {port: port for port in bodies[top][0]})


def site_nets(drawn):
    """Every gate of the GDS with the net of its drain column, read through via and rail labels.

    The drain column is the met1 strip right of the gate; its vias land on
    the met2 rails of its net, and a rail's label names the net. Returns
    (gate box, net) in database units.
    """
    gates = [gate.bbox() for gate in drawn.gates()]
    vias = drawn.region("via")
    rails = [polygon for polygon in drawn.region("met2").each()]
    labels = drawn.texts("met2")
    sd = tech.nm(0.29)
    found = []
    for gate in gates:
        below = [other.top for other in gates if other.top < gate.bottom]
        floor = max(below) if below else None
        strip = db.Box(gate.right, floor if floor is not None else -10 ** 9, gate.right + sd, gate.bottom)
        nets = set()
        for via in (vias & db.Region(strip)).each():
            centre = via.bbox().center()
            (rail,) = [polygon for polygon in rails if polygon.inside(centre)]
            nets |= {name for name, point in labels if rail.inside(point)}
        assert len(nets) == 1, (gate, nets)
        found.append((gate, nets.pop()))
    return found


def grid_of(drawn):
    """Drain nets of the GDS as a grid, top row first, with the site pitches in database units."""
    found = site_nets(drawn)
    xs = sorted({gate.left for gate, _ in found})
    ys = sorted({gate.bottom for gate, _ in found}, reverse=True)
    grid = [[None] * len(xs) for _ in ys]
    for gate, net in found:
        grid[ys.index(gate.bottom)][xs.index(gate.left)] = net
    return grid, xs, ys


def drawn_centroids(grid, xs, ys):
    """Centroid of every drain net of the inner grid, in um from the grid's centre, y up."""
    inner = [row[1:-1] for row in grid[1:-1]]
    x_mid = (xs[1] + xs[-2]) / 2
    y_mid = (ys[1] + ys[-2]) / 2
    places = {}
    for i, row in enumerate(inner):
        for j, net in enumerate(row):
            places.setdefault(net, []).append(((xs[j + 1] - x_mid) / 1000, (ys[i + 1] - y_mid) / 1000))
    return {net: (sum(x for x, _ in spots) / len(spots), sum(y for _, y in spots) / len(spots))
            for net, spots in places.items()}


# ----------------------------------------------------------------------------
# The user's call
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("view", ["bare", "ringed"])
def test_user_call_writes(view, user):
    files = user[view]
    assert files["gds"].stat().st_size > 0
    assert netlists.main([str(files["spice"])]) == 0
    header = [line for line in files["spice"].read_text().splitlines() if line.startswith(".subckt ")][-1]
    assert header.split()[1] == "array_pfet_01v8_lvt_w2000_l2000_b3_3"


def test_ports(user, small):
    order = UNARY + BINARY + ["g", "s", "b"]
    cell = user["ringed"]["cell"]
    assert user["ports"] == list(cell.ports) == cell.subckt.ports == order
    assert {name: layer for name, (layer, _) in cell.ports.items()} == dict.fromkeys(order[:-1], "met3") | {"b": "met1"}
    assert list(small["cell"].ports) == small["cell"].subckt.ports == ["u1", "u2", "u3", "b0", "g", "s", "b"]


def test_device_lines(user):
    devices = flat_devices(user["bare"]["spice"])
    drains = Counter(d for d, g, s, b, _ in devices if g == "g")
    assert drains == dict.fromkeys(UNARY, 8) | {"b2": 4, "b1": 2, "b0": 1}
    dummies = [device for device in devices if device[1] == "b"]
    assert len(dummies) == 36 + 1 and len(devices) == 100
    for d, g, s, b, sizes in devices:
        assert (s, b) == ("s", "b") and (g == "g" or d == "s")
        assert sizes == ["w=2", "l=2", "sa=0.29", "sb=0.29"]


def test_small_device_lines(small):
    devices = flat_devices(small["spice"])
    drains = Counter(d for d, g, s, b, _ in devices if g == "g")
    assert drains == {"u1": 2, "u2": 2, "u3": 2, "b0": 1}
    assert sum(device[1] == "b" for device in devices) == 16 + 1


# ----------------------------------------------------------------------------
# Sites and centroids, from the GDS
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("fixture, rows, columns", [("user", 10, 10), ("small", 4, 6)])
def test_site_counts(fixture, rows, columns, request):
    files = request.getfixturevalue(fixture)
    files = files.get("bare", files)
    grid, xs, ys = grid_of(files["drawn"])
    assert (len(ys), len(xs)) == (rows, columns)
    assert all(net is not None for row in grid for net in row)
    assert grid_shape(*{"user": (3, 3), "small": (2, 1)}[fixture]) == (rows - 2, columns - 2)

    # Ring of dummies, and the inner grid as recorded
    ring = grid[0] + grid[-1] + [row[0] for row in grid] + [row[-1] for row in grid]
    assert set(ring) == {"s"}
    inner = [[("s" if site == SPARE else site) for site in row] for row in files["cell"].sites]
    assert [row[1:-1] for row in grid[1:-1]] == inner

    # One pitch across and one down
    assert len({right - left for left, right in zip(xs, xs[1:])}) == 1
    assert len({upper - lower for upper, lower in zip(ys, ys[1:])}) == 1


@pytest.mark.parametrize("fixture", ["user", "small"])
def test_centroids_drawn(fixture, request):
    files = request.getfixturevalue(fixture)
    files = files.get("bare", files)
    grid, xs, ys = grid_of(files["drawn"])
    drawn = drawn_centroids(grid, xs, ys)
    units = dict(segments(*{"user": (3, 3), "small": (2, 1)}[fixture]))
    for segment, count in units.items():
        if count >= 2:
            assert drawn[segment] == pytest.approx((0, 0), abs=1e-6), segment
            assert files["cell"].centroids[segment] == (0, 0)

    # b0 and the spare on the two sites diagonally next to the centre
    half = ((xs[1] - xs[0]) / 2000, (ys[0] - ys[1]) / 2000)
    for net in ("b0", "s"):
        x, y = drawn[net]
        assert (abs(x), abs(y)) == pytest.approx(half, abs=1e-6), net
    assert drawn["b0"] == pytest.approx((-drawn["s"][0], -drawn["s"][1]), abs=1e-6)
    assert files["cell"].centroids["b0"] == (0.5, 0.5)


def test_one_unary_unit_a_row_and_column(user):
    grid, _, _ = grid_of(user["bare"]["drawn"])
    inner = [row[1:-1] for row in grid[1:-1]]
    for line in inner + [list(column) for column in zip(*inner)]:
        assert Counter(net for net in line if net in UNARY) == dict.fromkeys(UNARY, 1)
    assert [row[7 - i] for i, row in enumerate(user["bare"]["cell"].sites)] == \
           ["b2", "b2", "b1", "b0", SPARE, "b1", "b2", "b2"]


# Every segment of two or more units sits on point-symmetric pairs, spread evenly
@pytest.mark.parametrize("bits", ALL_BITS)
def test_centred_sites(bits):
    sites = centred_sites(*bits)
    rows, columns = grid_shape(*bits)
    assert (len(sites), len(sites[0])) == (rows, columns)
    units = dict(segments(*bits))
    assert Counter(site for row in sites for site in row) == units | {SPARE: 1}
    for i in range(rows):
        for j in range(columns):
            partner = sites[rows - 1 - i][columns - 1 - j]
            if units.get(sites[i][j], 1) >= 2:
                assert partner == sites[i][j], (i, j)
    for segment, count in units.items():
        places = [(i, j) for i in range(rows) for j in range(columns) if sites[i][j] == segment]
        for axis, size in ((0, rows), (1, columns)):
            spread = Counter(place[axis] for place in places)
            counts = [spread.get(index, 0) for index in range(size)]
            assert max(counts) - min(counts) <= 1 and max(counts) == -(-count // size), (segment, axis)
    last = {sites[i][j] for i, j in ((rows // 2 - 1 if rows > 1 else 0, columns // 2),
                                     (rows // 2 if rows > 1 else 0, columns // 2 - 1))}
    assert last == {"b0" if bits[1] else "u1", SPARE}


def test_plain_sites(plain):
    sites = plain["cell"].sites
    assert sites == plain_sites(2, 2)
    assert [site for row in sites for site in row] == ["u1"] * 4 + ["u2"] * 4 + ["u3"] * 4 + ["b1"] * 2 + ["b0", SPARE]
    assert plain["cell"].centroids["u1"] == (0.0, 1.5)
    grid, _, _ = grid_of(plain["drawn"])
    assert [row[1:-1] for row in grid[1:-1]] == [[("s" if site == SPARE else site) for site in row] for row in sites]


def test_plain_allows_single_unit_segments():
    cell = source_array("nfet_01v8_lvt", w=0.42, l=0.35, bits=(2, 0), centroid=False)
    assert [site for row in cell.sites for site in row] == ["u1", "u2", "u3", SPARE]


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def test_rails_equal(user):
    drawn = user["bare"]["drawn"]
    rails = [polygon.bbox() for polygon in drawn.region("met2").each() if polygon.bbox().height() == tech.nm(0.4)]
    rails = [box for box in rails if box.width() > tech.nm(10)]
    assert len(rails) == 10 * 9
    assert len({(box.left, box.right) for box in rails}) == 1


def top_pin(drawn, metal, name):
    """The pin shape of a port of the top cell, the rows' own pins left out."""
    index = drawn.layout.layer(*tech.PINS[metal])
    points = [text.position() for text in (shape.text for shape in drawn.top.shapes(drawn.layout.layer(*tech.LABELS[metal])).each())
              if text.string == name]
    (pin,) = [shape.bbox() for shape in drawn.top.shapes(index).each() if any(shape.bbox().contains(point) for point in points)]
    return pin


# Rails from the top: s, one a unary segment, then one binary slot, which is s in the spare's row
@pytest.mark.parametrize("row, slot", [(0, "b2"), (2, "b1"), (3, "b0"), (4, "s")])
def test_rail_order(row, slot, user):
    sites = user["bare"]["cell"].sites
    drains = [None] + [None if site == SPARE else site for site in sites[row]] + [None]
    assert rail_nets(sites, 3, drains) == ["s"] + UNARY + [slot]
    assert rail_nets(sites, 3, [None] * 10) == ["s"] * 9


def test_same_bytes(tmp_path):
    paths = [source_array("pfet_01v8_lvt", w=0.84, l=1, bits=(2, 1)).write(tmp_path / f"copy{index}.gds")
             for index in range(2)]
    assert paths[0].read_bytes() == paths[1].read_bytes()


def test_gate_bus_over_the_dummy_column(user):
    drawn = user["bare"]["drawn"]
    bus = top_pin(drawn, "met3", "g")
    gates = [gate.bbox() for gate in drawn.gates()]
    first = min(gate.left for gate in gates)
    assert bus.left >= first - tech.nm(0.29) and bus.right <= first + tech.nm(2 + 0.29)

    # From the gate line of the first inner row to that of the last
    tops = sorted({gate.top for gate in gates}, reverse=True)
    assert 0 < bus.bottom - tops[-2] < tech.nm(1) and 0 < bus.top - tops[1] < tech.nm(1)


def test_one_well_and_bulk_strip(user):
    drawn = user["bare"]["drawn"]
    wells = list(drawn.region("nwell").each())
    assert len(wells) == 1
    assert (drawn.region("diff") + drawn.region("tap") - drawn.region("nwell")).is_empty()
    strip = top_pin(drawn, "met1", "b")
    taps = [polygon.bbox() for polygon in drawn.region("tap").each()]
    assert len(taps) == 10
    assert strip.bottom <= min(box.center().y for box in taps) and strip.top >= max(box.center().y for box in taps)
    assert strip.left <= min(box.left for box in taps) + tech.nm(0.6)


def test_ring_bridged_on_the_left(user):
    drawn = user["ringed"]["drawn"]
    strip = top_pin(drawn, "met1", "b")
    met1 = drawn.region("met1")
    probe = db.Box(strip.left - 10, strip.center().y, strip.left - 9, strip.center().y + 1)
    assert not (met1 & db.Region(probe)).is_empty()


def test_boundaries(user):
    drawn = user["bare"]["drawn"]
    assert len(drawn.boundaries()) == 1
    rows = [cell.name for cell in drawn.layout.each_cell() if "_row" in cell.name or cell.name.endswith("_ring")]
    assert len(rows) == 9
    for name in rows:
        assert len(drawn.boundaries(name)) == 1


# ----------------------------------------------------------------------------
# Stress and ring checks
# ----------------------------------------------------------------------------

def test_stress_passes(user):
    (result,) = stress.check(user["bare"]["gds"])
    assert result.ok and result.kind == "array", result.message
    assert sorted(result.fingers) == sorted(UNARY + BINARY)


def test_stress_corner_and_centre(user):
    gds = user["bare"]["gds"]
    _, (rule,) = stress.read_rules(gds.with_suffix(".stress.json"))
    boxes = [(device, index, box) for device, found in rule.devices.items() for index, box in enumerate(found)]
    xs = sorted({box[0] for _, _, box in boxes})
    ys = sorted({box[1] for _, _, box in boxes})
    corner = next(item for item in boxes if item[2][0] == xs[0] and item[2][1] == ys[-1])
    centre = next(item for item in boxes if item[2][0] == xs[3] and item[2][1] == ys[4])
    fingers = stress.measure(gds, rule)
    first, second = (fingers[device][index] for device, index, _ in (corner, centre))
    assert first == second == (0.29, 0.29)


def test_stress_fails_on_a_longer_island(user, tmp_path):
    gds = user["bare"]["gds"]
    layout = db.Layout()
    layout.read(str(gds))
    _, (rule,) = stress.read_rules(gds.with_suffix(".stress.json"))
    x0, y0, x1, y1 = rule.devices["u1"][0]
    top = layout.cell(rule.cell)
    top.shapes(layout.layer(*tech.LAYERS["diff"])).insert(db.DBox(x1, y0, x1 + 0.39, y1))
    target = tmp_path / "longer.gds"
    layout.write(str(target))
    target.with_suffix(".stress.json").write_text(gds.with_suffix(".stress.json").read_text())
    (result,) = stress.check(target)
    assert not result.ok and "FAIL, spread" in result.message


def test_ring_check(user):
    (result,) = rings.check(user["ringed"]["gds"])
    assert result.ok, result.message
    rule = json.loads(user["ringed"]["gds"].with_suffix(".ring.json").read_text())["rings"][0]
    assert (rule["kind"], rule["net"]) == ("nwell_tap", "b")


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bits, words", [
    ((3,),        "must be a pair"),
    ((1, 2, 3),   "must be a pair"),
    ("33",        "must be a pair"),
    (None,        "must be a pair"),
    (6,           "must be a pair"),
    ((-1, 3),     "count -1 is not a whole number"),
    ((3, -1),     "count -1 is not a whole number"),
    ((1.5, 2),    "count 1.5 is not a whole number"),
    ((3, 3.0),    "count 3.0 is not a whole number"),
    ((True, 3),   "count True is not a whole number"),
    ((3, False),  "count False is not a whole number"),
    ((0, 0),      "has no bits"),
    ((5, 4),      "gives 9 bits"),
    ((0, 9),      "gives 9 bits"),
    ((2, 0),      "no order centres"),
    ((8, 0),      "no order centres"),
])
def test_refused_bits(bits, words):
    with pytest.raises(RoadbedError) as fault:
        source_array("pfet_01v8_lvt", w=2, l=2, bits=bits)
    message = str(fault.value)
    assert words in message and repr(bits) in message


@pytest.mark.parametrize("bits", [(8, 0), (0, 8), (4, 4), (1, 0), (0, 1)])
def test_accepted_bits_at_the_limits(bits):
    assert check_bits(bits) == bits


@pytest.mark.parametrize("unit, w, l, words", [
    ("nokit",         2, 2,    "'nokit' is not allowed"),
    ("pfet_01v8_lvt", 2, 0.3,  "l=0.3 is outside the lvt floor, 0.35"),
    ("nfet_01v8_lvt", 2, 0.34, "l=0.34 is outside the lvt floor, 0.35"),
])
def test_refused_unit(unit, w, l, words):
    with pytest.raises(RoadbedError, match=words):
        source_array(unit, w=w, l=l, bits=(2, 1))


def test_refused_centroid_flag():
    with pytest.raises(RoadbedError, match="centroid='yes'"):
        source_array("pfet_01v8_lvt", w=2, l=2, bits=(2, 1), centroid="yes")


def test_lvt_floor_accepted():
    cell = source_array("pfet_01v8_lvt", w=0.42, l=0.35, bits=(1, 1))
    assert cell.subckt.ports == ["u1", "b0", "g", "s", "b"]
