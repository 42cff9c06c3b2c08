# ============================================================================
# test_cell.py    Cell round trip, placement and rule files
# ============================================================================

import json

import klayout.db as db
import pytest

from roadbed import Cell, RoadbedError, mirror, mos, pair, tech, via_stack


def subckt_line(path, name):
    return next(line.split() for line in path.read_text().splitlines()
                if line.startswith(f".subckt {name} "))


# ----------------------------------------------------------------------------
# Round trip
# ----------------------------------------------------------------------------

def test_round_trip(tmp_path, read_back):
    cell = mos("nfet_01v8_lvt", 1.0, 0.5, fingers=2, name="trip")
    drawn = read_back(cell)
    spice = cell.netlist(tmp_path / "trip.spice")

    assert drawn.top.name == "trip"
    for name, (metal, box) in cell.ports.items():
        labels = [shape.dtext for shape in drawn.top.shapes(drawn.layout.layer(*tech.LABELS[metal])).each()
                  if shape.is_text() and shape.text_string == name]
        pins = [shape.dbox for shape in drawn.top.shapes(drawn.layout.layer(*tech.PINS[metal])).each()]
        assert len(labels) == 1, name
        assert box.contains(db.DPoint(labels[0].x, labels[0].y)), name
        assert box in pins, name

    # mos makes its ports in the order d, g, s, b
    assert subckt_line(spice, "trip")[2:] == cell.subckt.ports == ["d", "g", "s", "b"]


def test_port_order(tmp_path):
    cell = Cell("order")
    for index, name in enumerate(["vout", "vin", "vss"]):
        cell.port(name, "met1", db.DBox(index, 0, index + 0.5, 0.5))
    spice = cell.netlist(tmp_path / "order.spice")
    assert subckt_line(spice, "order")[2:] == ["vout", "vin", "vss"]


def test_label_names_an_inner_net(tmp_path):
    cell = mos("nfet_01v8", 0.42, 0.15, name="inner")
    box = cell.ports["g"][1]
    pins = cell.top.shapes(cell.layer("met1", "pin")).size()
    cell.label("mid", "met1", box)
    texts = [shape.text_string for shape in cell.top.shapes(cell.layer("met1", "label")).each() if shape.is_text()]
    assert "mid" in texts
    assert "mid" not in cell.subckt.ports
    assert cell.top.shapes(cell.layer("met1", "pin")).size() == pins
    with pytest.raises(RoadbedError, match="not an inner net"):
        cell.label("d", "met1", box)
    with pytest.raises(RoadbedError, match="met1 to met4"):
        cell.label("mid", "li", box)


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

def test_place_child(tmp_path):
    unit = mos("nfet_01v8", 0.42, 0.15, name="unit")
    parent = Cell("parent")
    parent.place(unit, 0, 0, nets={"d": "out", "g": "in"})
    spice = parent.netlist(tmp_path / "parent.spice").read_text()

    assert [instance.cell.name for instance in parent.top.each_inst()] == ["unit"]
    assert "XI1 out in s b unit" in spice.splitlines()
    assert ".subckt unit d g s b" in spice


def test_place_via_stack(tmp_path):
    parent = Cell("parent")
    parent.place(via_stack("met1", "met2", 0.5, 0.5, name="stack"), 0, 0)
    spice = parent.netlist(tmp_path / "parent.spice").read_text()

    assert [instance.cell.name for instance in parent.top.each_inst()] == ["stack"]
    assert parent.subckt.instances == []
    assert "stack" not in spice


def test_place_two_cells_one_name():
    parent = Cell("parent")
    parent.place(mos("nfet_01v8", 0.42, 0.15, name="unit"), 0, 0)
    with pytest.raises(RoadbedError, match="unit; give one of them its own name="):
        parent.place(mos("nfet_01v8", 0.84, 0.15, name="unit"), 10, 0)


def test_place_two_pairs_one_default_name():
    parent = Cell("parent")
    parent.place(pair("nfet_01v8_lvt", w=1, l=0.5, fingers=4), 0, 0)
    with pytest.raises(RoadbedError, match=r"named pair_nfet_01v8_lvt_\w+; give one of them its own name="):
        parent.place(pair("nfet_01v8_lvt", w=1, l=0.5, fingers=4, dummies=2), 0, 40)


@pytest.mark.parametrize("direct_first", [True, False])
def test_place_shared_child(direct_first):
    unit = mos("nfet_01v8", 0.42, 0.15, name="unit")
    pair = Cell("pair")
    pair.place(unit, 0, 0)
    top = Cell("top")
    if direct_first:
        top.place(unit, 0, 0)
        top.place(pair, 0, 20)
    else:
        top.place(pair, 0, 20)
        top.place(unit, 0, 0)
    assert sorted(cell.name for cell in top.layout.each_cell()) == ["pair", "top", "unit"]


def test_write_makes_folder(tmp_path):
    path = mos("nfet_01v8", 0.42, 0.15).write(tmp_path / "deep" / "er" / "unit.gds")
    assert path.is_file()


# ----------------------------------------------------------------------------
# Matched groups
# ----------------------------------------------------------------------------

def test_stress_rules_written(tmp_path):
    cell = mirror("nfet_01v8", 1.0, 0.5, ratio=(1, 2), fingers=2, name="matched")
    assert max(cell.centroids) - min(cell.centroids) <= 1e-9
    cell.write(tmp_path / "matched.gds")
    rules = json.loads((tmp_path / "matched.stress.json").read_text())

    assert rules["format"] == "roadbed stress rules 1" and rules["top"] == "matched"
    (group,) = rules["groups"]
    assert group["name"] == "matched.match1" and group["kind"] == "mirror"
    assert (group["model"], group["w"], group["l"]) == ("nfet_01v8", 1.0, 0.5)
    assert group["layers"] == {"diff": [65, 20], "poly": [66, 20]}
    assert {net: len(boxes) for net, boxes in group["devices"].items()} == {"d_ref": 2, "d_out1": 4}


def test_stress_rules_follow_the_child(tmp_path):
    child = pair("nfet_01v8_lvt", w=1, l=0.5, fingers=4, name="matched")
    parent = Cell("holder")
    parent.place(child, 0, 0)
    parent.place(child, 30, 0)
    parent.write(tmp_path / "holder.gds")
    groups = json.loads((tmp_path / "holder.stress.json").read_text())["groups"]
    assert [(group["name"], group["cell"]) for group in groups] == [("matched.match1", "matched")]


def test_stale_stress_file_removed(tmp_path):
    (tmp_path / "unit.stress.json").write_text("{}")
    mos("nfet_01v8", 0.42, 0.15, name="unit").write(tmp_path / "unit.gds")
    assert not (tmp_path / "unit.stress.json").exists()
