# ============================================================================
# test_ring.py    Guard ring layers, net, port and ring rule
# ============================================================================

import json

import klayout.db as db
import pytest

from roadbed import Cell, RoadbedError, guard_ring, mirror, mos, pair, ring, tech


def loop_around(drawn, layer, box):
    """True when, outside the box (in um), one polygon of the layer has a hole that holds the box."""
    inside = db.Region(box.to_itype(tech.DBU))
    for polygon in (drawn.region(layer) - inside).each():
        for hole in range(polygon.holes()):
            if (inside - db.Region(db.Polygon(list(polygon.each_point_hole(hole))))).is_empty():
                return True
    return False


def nmos():
    return mos("nfet_01v8_lvt", 1.0, 0.5, fingers=2, name="ringed")


def pmos_mirror():
    cell = mirror("pfet_01v8_lvt", 1.0, 1.0, ratio=(1, 1), fingers=4, name="ringed")
    assert max(cell.centroids) - min(cell.centroids) <= 1e-9
    return cell


# ----------------------------------------------------------------------------
# Both kinds
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("make, kind, implant, well", [
    (nmos, "psub_tap", "psdm", False),
    (pmos_mirror, "nwell_tap", "nsdm", True),
])
def test_kinds(make, kind, implant, well, read_back):
    cell = make()
    before = cell.bbox
    wells = len(list(cell.top.shapes(cell.layer("nwell")).each()))
    assert guard_ring(cell, kind) is cell
    drawn = read_back(cell)

    for layer in ("tap", "li", "met1", implant):
        assert loop_around(drawn, layer, before), layer
    well_box = drawn.region("nwell").bbox().to_dtype(tech.DBU)
    assert (len(list(cell.top.shapes(cell.layer("nwell")).each())) > wells) == well
    if well:
        assert well_box.contains(cell.bbox.p1) and well_box.contains(cell.bbox.p2)


def test_ring_width_and_gap(read_back):
    cell = nmos()
    before = cell.bbox
    guard_ring(cell, "psub_tap")
    tap = read_back(cell).region("tap").bbox().to_dtype(tech.DBU)
    assert tap.left == pytest.approx(before.left - 0.51 - 0.33)
    assert tap.top == pytest.approx(before.top + 0.51 + 0.33)


# ----------------------------------------------------------------------------
# Net and port
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("make", [
    lambda: pair("nfet_01v8_lvt", w=1, l=0.5, fingers=4, name="ringed"),
    nmos,
])
def test_ring_joins_met1_port(make, read_back):
    cell = make()
    ports = list(cell.subckt.ports)
    old = {shape.dbox for shape in cell.top.shapes(cell.layer("met1")).each()}
    guard_ring(cell, "psub_tap")
    drawn = read_back(cell)
    _, pad = cell.ports["b"]
    met1 = drawn.region("met1")
    piece = met1.interacting(db.Region(pad.to_itype(tech.DBU)))
    assert piece.count() == 1
    assert piece.bbox() == met1.bbox()
    assert cell.subckt.ports == ports

    # The bridge is the one new met1 box inside the ring's inner edge
    inner = db.DBox(*cell.rings[0]["enclosed"]).enlarged(ring.GAP, ring.GAP)
    (bridge,) = [shape.dbox for shape in cell.top.shapes(cell.layer("met1")).each()
                 if shape.dbox not in old and inner.contains(shape.dbox.center())]
    assert (bridge & pad).area() == pytest.approx(0)
    assert (bridge + pad).area() == pytest.approx(bridge.area() + pad.area())
    assert (bridge.left == pytest.approx(inner.left) or bridge.right == pytest.approx(inner.right)
            or bridge.bottom == pytest.approx(inner.bottom) or bridge.top == pytest.approx(inner.top))


def test_ring_net_becomes_port():
    cell = Cell("bare")
    cell.rect("li", 0, 0, 2, 1)
    guard_ring(cell, "psub_tap", net="vss")
    layer, box = cell.ports["vss"]
    assert layer == "met1" and cell.subckt.ports == ["vss"]
    assert box.left == pytest.approx(-0.84) and box.width() == pytest.approx(0.33)


def test_ring_refuses_port_above_met1():
    cell = Cell("high")
    cell.port("b", "met2", db.DBox(0, 0, 1, 1))
    with pytest.raises(RoadbedError, match="met2"):
        guard_ring(cell, "psub_tap")


@pytest.mark.parametrize("kind, width, words", [
    ("nokit",     0.33,  "nokit"),
    ("psub_tap",  0.325, "0.325"),
    ("psub_tap",  0.333, "0.333"),
    ("psub_tap",  True,  "True"),
])
def test_ring_refuses_arguments(kind, width, words):
    with pytest.raises(RoadbedError, match=words):
        guard_ring(nmos(), kind, width=width)


def test_ring_refuses_nmos_in_nwell():
    with pytest.raises(RoadbedError, match="n-well"):
        guard_ring(nmos(), "nwell_tap")


@pytest.mark.parametrize("cell", [None, "pair_n"])
def test_ring_refuses_what_is_no_cell(cell):
    with pytest.raises(RoadbedError, match=f"surrounds a Cell.*not {cell!r}"):
        guard_ring(cell, "psub_tap")


def test_ring_refuses_empty_cell():
    with pytest.raises(RoadbedError, match="empty"):
        guard_ring(Cell("nothing"), "psub_tap")


# ----------------------------------------------------------------------------
# Ring rule
# ----------------------------------------------------------------------------

def test_rule_file(tmp_path):
    cell = nmos()
    before = cell.bbox
    guard_ring(cell, "psub_tap", width=0.4)
    cell.write(tmp_path / "ringed.gds")
    rules = json.loads((tmp_path / "ringed.ring.json").read_text())

    assert rules["format"] == "roadbed ring rules 1" and rules["top"] == "ringed"
    (rule,) = rules["rings"]
    assert rule["name"] == "ringed.ring1" and rule["cell"] == "ringed"
    assert rule["kind"] == "psub_tap" and rule["net"] == "b"
    assert rule["layers"] == {"tap": [65, 44], "li": [67, 20], "met1": [68, 20]}
    assert rule["enclosed"] == pytest.approx([before.left, before.bottom, before.right, before.top])
    assert rule["min_width"] == 0.4


def test_rule_follows_the_child(tmp_path):
    child = guard_ring(nmos(), "psub_tap")
    parent = Cell("holder")
    parent.place(child, 10, 0)
    parent.place(child, 30, 0)
    guard_ring(parent, "psub_tap", net="vss")
    parent.write(tmp_path / "holder.gds")
    rules = json.loads((tmp_path / "holder.ring.json").read_text())["rings"]
    assert [(rule["name"], rule["cell"]) for rule in rules] == [("ringed.ring1", "ringed"), ("holder.ring1", "holder")]
    assert rules[0]["enclosed"] == child.rings[0]["enclosed"]


def test_stale_rule_file_removed(tmp_path):
    (tmp_path / "ringed.ring.json").write_text("{}")
    nmos().write(tmp_path / "ringed.gds")
    assert not (tmp_path / "ringed.ring.json").exists()


@pytest.mark.parametrize("make, kind", [
    (nmos, "psub_tap"),
    (pmos_mirror, "nwell_tap"),
])
def test_ring_check_passes_a_drawn_ring(make, kind, tmp_path):
    from roadbed.checks.rings import check
    cell = guard_ring(make(), kind)
    [result] = check(cell.write(tmp_path / "ringed.gds"))
    assert result.ok, result.message
