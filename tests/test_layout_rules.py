# ============================================================================
# test_layout_rules.py    Layout rules measured from the GDS read back
# ============================================================================

import sys
from collections import Counter
from dataclasses import dataclass
from fractions import Fraction
from itertools import combinations

import klayout.db as db
import pytest
from conftest import Drawn

from roadbed import Cell, RoadbedError, guard_ring, mirror, mos, pair, tech
from roadbed.mos import MCON_PITCH

TOLERANCE = 1           # nm, on every measured length
PITCH     = tech.nm(MCON_PITCH)

# Rails further apart than this edge to edge do not face each other. The rails
# of one group are m2.2 (0.14 um) apart, and the nearest rail of another group
# is 0.8 um away or more (the next row of a stacked pair).
REACH     = 500         # nm


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

def centred(cell):
    """The mirror, once its recorded device centroids are found to coincide."""
    assert len(cell.centroids) == len([port for port in cell.ports if port.startswith("d_")])
    assert max(cell.centroids) - min(cell.centroids) <= 1e-9, cell.centroids
    return cell


def mirror_n():
    return centred(mirror("nfet_01v8", w=2, l=2, ratio=(1, 1), fingers=4, dummies=True, name="mirror_n"))


def mirror_pr():
    cell = centred(mirror("pfet_01v8_lvt", w=1, l=1, ratio=(1, 1), fingers=4, name="mirror_pr"))
    return guard_ring(cell, "nwell_tap")


def mirror_multi():
    return centred(mirror("nfet_01v8_lvt", w=0.42, l=0.35, ratio=(2, 1, 3), fingers=4, dummies=2, name="mirror_multi"))


def mirror_three():
    return centred(mirror("nfet_01v8_lvt", w=0.42, l=0.35, ratio=(1, 1, 1, 1), fingers=4, name="mirror_three"))


def pair_n():
    return guard_ring(pair("nfet_01v8_lvt", w=4, l=1, fingers=4, pattern="ABBA", name="pair_n"), "psub_tap")


def pair_nr():
    return pair("nfet_01v8_lvt", w=2, l=0.5, fingers=8, pattern="ABBA/BAAB", name="pair_nr")


def pair_wide():
    return pair("nfet_01v8_lvt", w=1, l=0.5, fingers=8, pattern="ABBA", name="pair_wide")


def mos_n():
    return mos("nfet_01v8_lvt", w=1, l=0.5, fingers=3, name="mos_n")


def mos_p():
    return mos("pfet_01v8_lvt", w=1, l=0.35, fingers=2, name="mos_p")


BUILDERS = {make.__name__: make for make in (mirror_n, mirror_pr, mirror_multi, mirror_three,
                                              pair_n, pair_nr, pair_wide, mos_n, mos_p)}
PAIRS    = ["pair_n", "pair_nr", "pair_wide"]


@dataclass
class Built:
    cell: Cell
    drawn: Drawn
    spice: str


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Every cell above, drawn once and written with its netlist."""
    folder = tmp_path_factory.mktemp("rules")
    done = {}
    for name, make in BUILDERS.items():
        cell = make()
        drawn = Drawn(cell.write(folder / f"{name}.gds"))
        done[name] = Built(cell, drawn, cell.netlist(folder / f"{name}.spice").read_text())
    return done


def drawing(tmp_path, boxes, texts=(), boundaries=(), pins=()):
    """A GDS of boxes in nm, given as (layer, x0, y0, x1, y1), read back.

    A pin is (metal, name, x0, y0, x1, y1), drawn as a pin shape with its label at the centre.
    """
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("case")
    for layer, *corners in boxes:
        top.shapes(layout.layer(*tech.LAYERS[layer])).insert(db.Box(*corners))
    for metal, name, *corners in pins:
        box = db.Box(*corners)
        top.shapes(layout.layer(*tech.PINS[metal])).insert(box)
        texts = list(texts) + [(metal, name, box.center().x, box.center().y)]
    for layer, text, x, y in texts:
        top.shapes(layout.layer(*tech.LABELS[layer])).insert(db.Text(text, db.Trans(x, y)))
    for corners in boundaries:
        top.shapes(layout.layer(*tech.BOUNDARY)).insert(db.Box(*corners))
    path = tmp_path / "case.gds"
    layout.write(str(path))
    return Drawn(path)


def subckt_lines(text):
    """Kit lines of a netlist, split into words, by subcircuit."""
    found, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            name = words[1]
            found[name] = []
        elif words and words[0].startswith("X") and tech.PREFIX in line:
            found[name].append(words)
    return {name: lines for name, lines in found.items() if lines}


# ----------------------------------------------------------------------------
# Common centroid or refusal
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ratio", [(1, 3), (1, 1, 1)])
def test_refused_with_two_fingers(ratio):
    with pytest.raises(RoadbedError) as fault:
        mirror("nfet_01v8_lvt", w=1, l=1, ratio=ratio, fingers=2)
    message = str(fault.value)
    assert f"ratio={ratio}" in message
    assert "double the fingers" in message and "fingers=4" in message


@pytest.mark.parametrize("ratio", [(1, 3), (1, 1, 1)])
def test_built_with_four_fingers(ratio):
    cell = centred(mirror("nfet_01v8_lvt", w=1, l=1, ratio=ratio, fingers=4))
    assert len(cell.centroids) == len(ratio)


# ----------------------------------------------------------------------------
# Tap strap
# ----------------------------------------------------------------------------

@dataclass
class Strap:
    row: db.Box         # tap row
    line: int           # y of the row's centre line
    li: tuple           # li ends along the line
    covered: int        # length of that li under met1
    ends: tuple         # ends of the met1 over the li
    mcons: list         # mcon centres along the row, left to right


def tap_rows(drawn):
    """Merged tap shapes that are plain boxes; a guard ring is not one."""
    return [polygon.bbox() for polygon in drawn.region("tap").each() if polygon.is_box()]


def measure_strap(drawn, row):
    line = row.center().y
    li = drawn.region("li") & db.Region(db.Box(row.left, line, row.right, line + 1))
    if li.is_empty():
        raise AssertionError(f"tap row {row} has no li along its centre line")
    left, right = li.bbox().left, li.bbox().right
    met1 = drawn.region("met1") & db.Region(db.Box(left, line, right, line + 1))
    ends = (met1.bbox().left, met1.bbox().right) if not met1.is_empty() else (None, None)
    mcons = sorted(polygon.bbox().center().x for polygon in (drawn.region("mcon") & db.Region(row)).each())
    return Strap(row, line, (left, right), met1.area(), ends, mcons)


def strap_faults(strap):
    faults = []
    length = strap.li[1] - strap.li[0]
    if strap.covered < length:
        faults.append(f"met1 covers {strap.covered} of {length} nm of li")
    if len(strap.mcons) < 2:
        return faults + [f"{len(strap.mcons)} mcon on the strap"]
    gaps = [right - left for left, right in zip(strap.mcons, strap.mcons[1:])]
    worst = max(gaps, key=lambda gap: abs(gap - PITCH))
    if abs(worst - PITCH) > TOLERANCE:
        faults.append(f"mcon pitch {worst} nm, not {PITCH}")
    if strap.mcons[0] - strap.li[0] > PITCH:
        faults.append(f"first mcon {strap.mcons[0] - strap.li[0]} nm from the li end")
    if strap.li[1] - strap.mcons[-1] > PITCH:
        faults.append(f"last mcon {strap.li[1] - strap.mcons[-1]} nm from the li end")
    return faults


def pitches(strap):
    return {right - left for left, right in zip(strap.mcons, strap.mcons[1:])}


def in_bulk_port(drawn, strap):
    """True when one b pin on met1 holds both ends of the strap."""
    ends = [db.Point(x, strap.line) for x in strap.ends if x is not None]
    return len(ends) == 2 and any(all(pin.contains(end) for end in ends) for pin in drawn.pins("met1", "b"))


@pytest.mark.parametrize("name", list(BUILDERS))
def test_tap_strap(name, built):
    drawn = built[name].drawn
    rows = tap_rows(drawn)
    assert len(rows) == (2 if name == "pair_nr" else 1)
    for row in rows:
        strap = measure_strap(drawn, row)
        assert strap_faults(strap) == []
        assert in_bulk_port(drawn, strap), strap.ends


# A stacked pair holds one row per child cell, so the rule is read cell by cell
@pytest.mark.parametrize("name", list(BUILDERS))
def test_tap_row_lowest(name, built):
    drawn = built[name].drawn
    checked = 0
    for cell in drawn.layout.each_cell():
        rows = [polygon.bbox() for polygon in drawn.region("tap", cell.name).each() if polygon.is_box()]
        if len(rows) != 1:
            continue
        (row,) = rows
        for layer in ("diff", "poly", "met2"):
            above = drawn.region(layer, cell.name).bbox()
            assert not above.empty() and above.bottom > row.top, layer
        checked += 1
    assert checked == (2 if name == "pair_nr" else 1)


@pytest.mark.parametrize("name", ["mirror_n", "mirror_multi", "pair_n", "pair_nr"])
def test_dummy_pads_on_the_tap(name, built):
    drawn = built[name].drawn
    dummies = sum(words[2] == "b" for lines in subckt_lines(built[name].spice).values() for words in lines)
    licons = drawn.region("licon")
    tied = 0
    for row in tap_rows(drawn):
        li = drawn.region("li").interacting(db.Region(db.Box(row.left, row.center().y, row.right, row.center().y + 1)))
        tied += sum(polygon.bbox().bottom >= row.top for polygon in licons.interacting(li).each())
    assert dummies > 0 and tied == dummies


def test_strap_planted_half_mcons(tmp_path):
    cell = mirror_n()
    layer = cell.layer("mcon")
    _, strap_box = cell.ports["b"]
    cuts = sorted((shape for shape in cell.top.shapes(layer).each() if strap_box.contains(shape.dbox.center())),
                  key=lambda shape: shape.dbox.left)
    for shape in cuts[1::2]:
        cell.top.shapes(layer).erase(shape)
    drawn = Drawn(cell.write(tmp_path / "mirror_n.gds"))

    (row,) = tap_rows(drawn)
    strap = measure_strap(drawn, row)
    assert pitches(strap) == {2 * PITCH}
    assert f"mcon pitch {2 * PITCH} nm, not {PITCH}" in strap_faults(strap)


# Strap cases: tap row 0..10000 nm, li 40..9960, mcons 170 nm square
LI = (40, 9960)


def strap_drawing(tmp_path, centres, met1=LI, pins=()):
    boxes = [("tap", 0, 0, 10000, 330), ("li", LI[0], 80, LI[1], 250), ("met1", met1[0], 50, met1[1], 280)]
    boxes += [("mcon", x - 85, 80, x + 85, 250) for x in centres]
    return drawing(tmp_path, boxes, pins=pins)


def strap_case(tmp_path, centres, met1=LI):
    drawn = strap_drawing(tmp_path, centres, met1)
    return measure_strap(drawn, tap_rows(drawn)[0])


def fill(centres):
    """Carries mcons on at the pitch until the last lies within one pitch of the li end."""
    centres = list(centres)
    while LI[1] - centres[-1] > PITCH:
        centres.append(centres[-1] + PITCH)
    return centres


def test_strap_case_exact(tmp_path):
    strap = strap_case(tmp_path, fill([320]))
    assert len(strap.mcons) == 27 and strap.li == LI and strap.covered == LI[1] - LI[0]
    assert strap_faults(strap) == [] and pitches(strap) == {PITCH}


@pytest.mark.parametrize("step, faults", [(PITCH + 1, 0), (PITCH + 2, 1), (PITCH - 1, 0), (PITCH - 2, 1)])
def test_strap_case_one_step_off(step, faults, tmp_path):
    centres = fill([320])[:13]
    assert len(strap_faults(strap_case(tmp_path, fill(centres + [centres[-1] + step])))) == faults


@pytest.mark.parametrize("order", [1, -1])
def test_strap_case_worst_step(order, tmp_path):
    centres = [320]
    for gap in [PITCH, PITCH + 5, PITCH + 20][::order]:
        centres.append(centres[-1] + gap)
    assert strap_faults(strap_case(tmp_path, fill(centres))) == [f"mcon pitch {PITCH + 20} nm, not {PITCH}"]


@pytest.mark.parametrize("first, faults", [(LI[0] + PITCH, 0), (LI[0] + PITCH + 1, 1)])
def test_strap_case_first_mcon(first, faults, tmp_path):
    assert len(strap_faults(strap_case(tmp_path, fill([first])))) == faults


@pytest.mark.parametrize("last, faults", [(LI[1] - PITCH, 0), (LI[1] - PITCH - 1, 1)])
def test_strap_case_last_mcon(last, faults, tmp_path):
    centres = [last - index * PITCH for index in range(27)][::-1]
    assert centres[0] - LI[0] <= PITCH
    assert len(strap_faults(strap_case(tmp_path, centres))) == faults


@pytest.mark.parametrize("met1, faults", [(LI, 0), ((41, 9960), 1), ((40, 9959), 1), ((0, 10000), 0)])
def test_strap_case_coverage(met1, faults, tmp_path):
    assert len(strap_faults(strap_case(tmp_path, fill([320]), met1=met1))) == faults


@pytest.mark.parametrize("pin, inside", [
    (("met1", "b", 40, 50, 9960, 280),   True),
    (("met1", "b", 41, 50, 9960, 280),   False),
    (("met1", "b", 40, 50, 9959, 280),   False),
    (("met1", "b", 40, 166, 9960, 280),  False),
    (("met1", "s", 40, 50, 9960, 280),   False),
    (("met2", "b", 40, 50, 9960, 280),   False),
])
def test_strap_case_bulk_port(pin, inside, tmp_path):
    drawn = strap_drawing(tmp_path, fill([320]), pins=[pin])
    (row,) = tap_rows(drawn)
    assert in_bulk_port(drawn, measure_strap(drawn, row)) == inside


def test_strap_case_missing(tmp_path):
    assert strap_faults(strap_case(tmp_path, [])) == ["0 mcon on the strap"]
    boxes = [("tap", 0, 0, 10000, 330), ("met1", 40, 50, 9960, 280)]
    with pytest.raises(AssertionError, match="no li"):
        measure_strap(drawing(tmp_path, boxes), db.Box(0, 0, 10000, 330))


# ----------------------------------------------------------------------------
# Rail neighbours
# ----------------------------------------------------------------------------

def rails(drawn):
    """met2 rails from the top as (net, box); a rail with no label takes the net of a labelled rail with its vias."""
    span = drawn.region("diff").bbox()
    boxes = [polygon.bbox() for polygon in drawn.region("met2").each()
             if polygon.is_box() and polygon.bbox().left <= span.left and polygon.bbox().right >= span.right]
    labels = drawn.texts("met2")
    vias = [polygon.bbox().center() for polygon in drawn.region("via").each()]

    def columns(box):
        return frozenset(point.x for point in vias if box.contains(point))

    named = []
    for box in boxes:
        nets = {text for text, point in labels if box.contains(point)}
        if len(nets) > 1:
            raise AssertionError(f"rail {box} holds the labels {sorted(nets)}")
        named.append((nets.pop() if nets else None, box))
    pattern = {}
    for net, box in named:
        if net is not None:
            pattern.setdefault(columns(box), set()).add(net)
    found = []
    for net, box in named:
        if net is None:
            nets = pattern.get(columns(box), set())
            if len(nets) != 1:
                raise AssertionError(f"rail {box} has no label, and its vias match the rails of {sorted(nets)}")
            (net,) = nets
        found.append((net, box))
    return sorted(found, key=lambda item: -item[1].top)


def faces(found):
    """(net above, net below) of every rail; None where the next rail is further than REACH."""
    result = [[None, None] for _ in found]
    for upper in range(len(found) - 1):
        lower = upper + 1
        if found[upper][1].bottom - found[lower][1].top <= REACH:
            result[upper][1] = found[lower][0]
            result[lower][0] = found[upper][0]
    return [tuple(pair) for pair in result]


def rail_faults(found):
    faults = []
    for (net, box), (above, below) in zip(found, faces(found)):
        where = f"{net} at y={box.center().y}"
        if net.startswith("d_out") and (above, below) != ("s", "s"):
            faults.append(f"{where} has {above} above and {below} below")
        if net == "d_ref" and below != "s":
            faults.append(f"{where} has {below} below")
        if net in ("da", "db") and {above, below} - {None} != {"s"}:
            faults.append(f"{where} has {above} above and {below} below")
        if (net.startswith("d_out") or net in ("da", "db")) and "d_ref" in (above, below):
            faults.append(f"{where} lies next to d_ref")
    return faults


@pytest.mark.parametrize("name, outputs", [("mirror_n", 1), ("mirror_pr", 1), ("mirror_multi", 2), ("mirror_three", 3)])
def test_mirror_rails(name, outputs, built):
    found = rails(built[name].drawn)
    nets = [net for net, _ in found]
    assert nets == ["d_ref"] + ["s", "d_out1", "s", "d_out2", "s", "d_out3"][:2 * outputs] + ["s"]
    assert rail_faults(found) == []


@pytest.mark.parametrize("name", PAIRS)
def test_pair_rails(name, built):
    found = rails(built[name].drawn)
    assert sorted({net for net, _ in found}) == ["da", "db", "ga", "gb", "s"]
    assert rail_faults(found) == []
    for (net, _), near in zip(found, faces(found)):
        if net in ("da", "db"):
            assert {side for side in near if side} == {"s"}


def test_rails_planted_order(monkeypatch, tmp_path):
    # The package exports the function mirror under the module's own name, so the module is taken from sys.modules
    monkeypatch.setattr(sys.modules["roadbed.mirror"], "rail_order", lambda outputs: ["d_ref", "d_out1", "s", "s"])
    found = rails(Drawn(mirror_n().write(tmp_path / "mirror_n.gds")))
    assert [net for net, _ in found] == ["d_ref", "d_out1", "s", "s"]
    faults = rail_faults(found)
    assert any("d_out1" in fault and "d_ref above" in fault for fault in faults)
    assert any("d_out1" in fault and "next to d_ref" in fault for fault in faults)


# Rail cases: diffusion 0..5000, rails 300 nm high, labels at the centre, vias 150 nm square
def rail(net, top, columns=(), label=True):
    boxes = [("met2", -100, top - 300, 5100, top)] + [("via", x - 75, top - 225, x + 75, top - 75) for x in columns]
    texts = [("met2", net, 2500, top - 150)] if label else []
    return boxes, texts


def rail_case(tmp_path, *parts):
    boxes, texts = [("diff", 0, 1000, 5000, 2000)], []
    for more, words in parts:
        boxes += more
        texts += words
    return rails(drawing(tmp_path, boxes, texts))


@pytest.mark.parametrize("gap, faces_s", [(REACH, True), (REACH + 1, False)])
def test_rail_case_reach(gap, faces_s, tmp_path):
    found = rail_case(tmp_path, rail("da", 0), rail("s", -300 - gap))
    assert faces(found)[0] == (None, "s" if faces_s else None)
    assert (rail_faults(found) == []) == faces_s


@pytest.mark.parametrize("first", ["s", "d_out1"])
def test_rail_case_drawn_order(first, tmp_path):
    other = {"s": "d_out1", "d_out1": "s"}[first]
    found = rail_case(tmp_path, rail(first, -1000), rail("d_ref", 0), rail(other, -500))
    assert [net for net, _ in found] == ["d_ref", other, first]


def test_rail_case_unlabelled_by_vias(tmp_path):
    found = rail_case(tmp_path, rail("d_ref", 0, [1000]), rail("s", -440, [500, 1500]),
                      rail("d_out1", -880, [2000]), rail("s", -1320, [500, 1500], label=False))
    assert [net for net, _ in found] == ["d_ref", "s", "d_out1", "s"]
    assert rail_faults(found) == []


def test_rail_case_output_missing_s_below(tmp_path):
    found = rail_case(tmp_path, rail("d_ref", 0), rail("s", -440), rail("d_out1", -880))
    assert rail_faults(found) == [f"d_out1 at y={-880 - 150} has s above and None below"]


@pytest.mark.parametrize("parts, words", [
    ([rail("s", -440, [500], label=False)],                                      r"rails of \[\]"),
    ([rail("s", -440, [], label=False)],                                         r"rails of \[\]"),
    ([rail("s", -440, [500]), rail("db", -880, [500]), rail("s", -1320, [500], label=False)],
     r"rails of \['db', 's'\]"),
])
def test_rail_case_garbled(parts, words, tmp_path):
    with pytest.raises(AssertionError, match=words):
        rail_case(tmp_path, rail("d_ref", 0, [1000]), *parts)


def test_rail_case_two_labels(tmp_path):
    boxes, texts = rail("d_ref", 0)
    with pytest.raises(AssertionError, match="labels"):
        rail_case(tmp_path, (boxes, texts + [("met2", "s", 1000, -150)]))


# ----------------------------------------------------------------------------
# Diffusion lengths sa and sb
# ----------------------------------------------------------------------------

def island_lengths(drawn, cell=None):
    """(sa, sb) in nm of every gate of a cell, left to right: its gate edges to the ends of its island."""
    diff = drawn.region("diff", cell)
    found = []
    for gate in drawn.gates(cell):
        (island,) = diff.interacting(db.Region(gate)).each()
        found.append((gate.bbox().left - island.bbox().left, island.bbox().right - gate.bbox().right))
    return found


def written_lengths(words):
    """sa and sb of a kit line, in nm."""
    values = dict(word.split("=", 1) for word in words if "=" in word)
    return tuple(round(float(values[name]) / tech.DBU, 3) for name in ("sa", "sb"))


def length_faults(lines, measured):
    if len(lines) != len(measured):
        return [f"{len(lines)} kit lines against {len(measured)} drawn gates"]
    faults = []
    for words, drawn in zip(lines, measured):
        written = written_lengths(words)
        if any(abs(value - length) > TOLERANCE + 1e-6 for value, length in zip(written, drawn)):
            faults.append(f"{words[0]} writes sa, sb {written} nm, drawn {drawn} nm")
    return faults


def device_lengths(lines):
    """Sorted {sa, sb} of the active fingers of each device, by drain net."""
    found = {}
    for words in lines:
        if words[2] != "b":
            found.setdefault(words[1], []).append(tuple(sorted(written_lengths(words))))
    return {net: sorted(sets) for net, sets in found.items()}


@pytest.mark.parametrize("name", ["mirror_n", "mirror_multi"] + PAIRS)
def test_lengths_written_as_drawn(name, built):
    subckts = subckt_lines(built[name].spice)
    assert subckts
    for subckt, lines in subckts.items():
        assert length_faults(lines, island_lengths(built[name].drawn, subckt)) == [], subckt


# Fingers past 1 mm from the island end need seven significant digits in sa
def test_lengths_written_as_drawn_long_row(tmp_path):
    cell = mos("nfet_01v8", w=0.42, l=10.005, fingers=100, name="mos_long")
    drawn = Drawn(cell.write(tmp_path / "mos_long.gds"))
    (lines,) = subckt_lines(cell.netlist(tmp_path / "mos_long.spice").read_text()).values()
    assert length_faults(lines, island_lengths(drawn)) == []


# A two-finger unit gives both fingers the same {sa, sb}; wider units differ finger to finger
@pytest.mark.parametrize("name, per_finger", [("mirror_n", True), ("mirror_multi", True),
                                               ("pair_n", True), ("pair_nr", True), ("pair_wide", False)])
def test_lengths_matched(name, per_finger, built):
    lines = sum(subckt_lines(built[name].spice).values(), [])
    devices = device_lengths(lines)
    assert len(devices) == (3 if name == "mirror_multi" else 2)

    # Devices of unequal size compare by the share of their fingers on each {sa, sb}
    shares = [{lengths: Fraction(count, len(sets)) for lengths, count in Counter(sets).items()}
              for sets in devices.values()]
    assert all(share == shares[0] for share in shares), devices
    assert (len({lengths for sets in devices.values() for lengths in sets}) == 1) == per_finger


# Length cases: an island 0..3000 nm with a 500 nm gate at 1000
def length_case(tmp_path, boxes=None):
    boxes = boxes or [("diff", 0, 0, 3000, 1000), ("poly", 1000, -130, 1500, 1130)]
    return island_lengths(drawing(tmp_path, boxes))


@pytest.mark.parametrize("sa, sb, faults", [
    ("1", "1.5", 0),
    ("1.001", "1.5", 0),
    ("1", "1.499", 0),
    ("1.002", "1.5", 1),
    ("1", "1.498", 1),
    ("1.5", "1", 1),
])
def test_length_case_limit(sa, sb, faults, tmp_path):
    measured = length_case(tmp_path)
    assert measured == [(1000, 1500)]
    words = ["XM1", "d", "g", "s", "b", "sky130_fd_pr__nfet_01v8", "w=1", "l=0.5", f"sa={sa}", f"sb={sb}"]
    assert len(length_faults([words], measured)) == faults


def test_length_case_missing(tmp_path):
    measured = length_case(tmp_path)
    with pytest.raises(KeyError):
        length_faults([["XM1", "d", "g", "s", "b", "sky130_fd_pr__nfet_01v8", "w=1", "l=0.5", "sb=1.5"]], measured)
    assert length_faults([], measured) == ["0 kit lines against 1 drawn gates"]
    with pytest.raises(ValueError):
        written_lengths(["sa=wide", "sb=1"])


# Poly across a break in the diffusion makes one gate on each island
def test_length_case_poly_over_a_break(tmp_path):
    boxes = [("diff", 0, 0, 1200, 1000), ("diff", 1300, 0, 3000, 1000), ("poly", 1000, -130, 1500, 1130)]
    assert length_case(tmp_path, boxes) == [(1000, 0), (0, 1500)]


@pytest.mark.parametrize("order", [1, -1])
def test_device_lengths_order(order):
    lines = [["XM1", "da", "ga", "s", "b", "m", "sa=1", "sb=2"], ["XM2", "da", "ga", "s", "b", "m", "sa=2", "sb=1"],
             ["XM3", "db", "gb", "s", "b", "m", "sa=1", "sb=3"], ["XM4", "s", "b", "s", "b", "m", "sa=0.29", "sb=9"]]
    devices = device_lengths(lines[::order])
    assert devices == {"da": [(1000, 2000), (1000, 2000)], "db": [(1000, 3000)]}


# ----------------------------------------------------------------------------
# Boundary and placement
# ----------------------------------------------------------------------------

def boundary_faults(drawn, cell=None):
    shapes = drawn.boundaries(cell)
    if len(shapes) != 1 or not shapes[0].is_box():
        return [f"{len(shapes)} prBoundary shapes"]
    box = db.Region(shapes[0].bbox())
    faults = []
    for layer, half in tech.HALF_SPACE.items():
        outside = drawn.region(layer, cell).sized(tech.nm(half)) - box
        if not outside.is_empty():
            faults.append(f"{layer} grown by {half} um passes the boundary at {outside.bbox()}")
    return faults


@pytest.mark.parametrize("name", list(BUILDERS))
def test_boundary(name, built):
    drawn, cell = built[name].drawn, built[name].cell
    assert boundary_faults(drawn) == []
    (shape,) = drawn.boundaries()
    assert shape.bbox().to_dtype(tech.DBU) == cell.boundary
    assert cell.boundary.contains(cell.bbox.p1) and cell.boundary.contains(cell.bbox.p2)
    for child in drawn.layout.each_cell():
        if child.cell_index() != drawn.top.cell_index():
            assert boundary_faults(drawn, child.name) == [], child.name


@pytest.mark.parametrize("shrink, faults", [(0, 0), (1, 1)])
def test_boundary_case_limit(shrink, faults, tmp_path):
    drawn = drawing(tmp_path, [("li", 0, 0, 1000, 500)], boundaries=[(-85, -85, 1085 - shrink, 585)])
    assert len(boundary_faults(drawn)) == faults


@pytest.mark.parametrize("boundaries", [[], [(-85, -85, 1085, 585)] * 2])
def test_boundary_case_count(boundaries, tmp_path):
    drawn = drawing(tmp_path, [("li", 0, 0, 1000, 500)], boundaries=boundaries)
    assert boundary_faults(drawn) == [f"{len(boundaries)} prBoundary shapes"]


@pytest.mark.parametrize("mirrored", [False, True])
@pytest.mark.parametrize("make", [mirror_multi, pair_n, mos_p])
def test_place_at_the_boundary(make, mirrored, tmp_path):
    child = make()
    size = child.boundary
    parent = Cell("holder")
    parent.place(child, 3.2, -1.45, mirror=mirrored)
    drawn = Drawn(parent.write(tmp_path / "holder.gds"))

    (instance,) = drawn.top.each_inst()
    (shape,) = drawn.boundaries(child.name)
    placed = shape.bbox().transformed(instance.trans)
    x, y = tech.nm(3.2), tech.nm(-1.45)
    assert placed == db.Box(x, y, x + tech.nm(size.width()), y + tech.nm(size.height()))
    assert [shape.bbox() for shape in drawn.boundaries()] == [placed]
    assert boundary_faults(drawn) == []

    # The bulk label keeps its distance from the near side of the box, or from the far side when mirrored
    (label,) = [point for name, point in drawn.texts("met1") if name == "b"]
    _, port = child.ports["b"]
    side = size.right - port.center().x if mirrored else port.center().x - size.left
    assert label == db.Point(x + tech.nm(side), y + tech.nm(port.center().y - size.bottom))


def abutment_overlaps(drawn):
    """(layer, first, second) where two instances of the top cell, each grown by half spacing, overlap."""
    instances = list(drawn.top.each_inst())
    found = []
    for layer, half in tech.HALF_SPACE.items():
        index = drawn.layout.layer(*tech.LAYERS[layer])
        grown = [db.Region(drawn.layout.begin_shapes(instance.cell_index, index)).transformed(instance.cplx_trans)
                 .sized(tech.nm(half)) for instance in instances]
        found += [(layer, first, second) for first, second in combinations(range(len(grown)), 2)
                  if not (grown[first] & grown[second]).is_empty()]
    return found


def abutted(tmp_path, step=0.0):
    """pair_n with mirror_multi and mos_p on its right, a copy above and its mirror image on its left, step um closer.

    The ring's implant sets pair_n's boundary on every side, so each neighbour
    that also ends on psdm overlaps it as soon as it is moved in.
    """
    ringed, right, far = pair_n(), mirror_multi(), mos_p()
    width, height = ringed.boundary.width(), ringed.boundary.height()
    parent = Cell("abut")
    parent.place(ringed, 0, 0)
    parent.place(right, tech.snap(width - step), 0)
    parent.place(ringed, 0, tech.snap(height - step))
    parent.place(ringed, tech.snap(-width + step), 0, mirror=True)
    parent.place(far, tech.snap(width + right.boundary.width() - 2 * step), 0)
    return Drawn(parent.write(tmp_path / "abut.gds"))


def test_abutment(tmp_path):
    assert abutment_overlaps(abutted(tmp_path)) == []


def test_abutment_one_step_in(tmp_path):
    found = abutment_overlaps(abutted(tmp_path, tech.GRID))
    assert {(0, 1), (0, 2), (0, 3)} <= {(first, second) for _, first, second in found}
    assert {layer for layer, first, _ in found if first == 0} == {"psdm"}


# ----------------------------------------------------------------------------
# Repeatable GDS
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("make", [pair_n, pair_nr])
def test_same_bytes(make, tmp_path):
    first = make().write(tmp_path / "first" / "cell.gds")
    second = make().write(tmp_path / "second" / "cell.gds")
    assert first.read_bytes() == second.read_bytes()

    changed = pair("nfet_01v8_lvt", w=2, l=0.55, fingers=8, pattern="ABBA/BAAB", name="pair_nr")
    assert changed.write(tmp_path / "changed" / "cell.gds").read_bytes() != first.read_bytes()
