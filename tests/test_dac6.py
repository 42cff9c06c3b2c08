# ============================================================================
# test_dac6.py    The dac6 generator's netlist and layout against the plan
# ============================================================================

from pathlib import Path

import pytest
from conftest import block
from klayout import db

from roadbed import RoadbedError
from roadbed.devices import check_netlist

dac6_block = block("dac6")

LINES = [f"t{k}" for k in range(1, 8)] + ["b2", "b1", "b0"]
UNITS = {**{f"u{k}": 8 for k in range(1, 8)}, "b2": 4, "b1": 2, "b0": 1}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dac6")
    sizes = dac6_block.read_sizes()
    cell = dac6_block.dac6(sizes)
    path = cell.netlist(folder / "dac6.spice")
    return sizes, cell, path


def subckts(path):
    """{name: (ports, [words of each instance or device line])}."""
    found, current = {}, None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif words[0] == ".ends":
            current = None
        elif current:
            found[current][1].append(words)
    return found


def instances(path, cell="dac6"):
    return subckts(path)[cell][1]


def flatten(path, cell):
    """The kit device lines below a subcircuit, with its own port names for the nets it reaches."""
    found = subckts(path)

    def walk(name, nets):
        ports, body = found[name]
        rows = []
        for words in body:
            if len(words) > 5 and words[5].startswith("sky130_fd_pr__"):
                mapped = [nets.get(word, f"{name}.{word}") for word in words[1:5]]
                rows.append([words[0], *mapped, *words[5:]])
            else:
                child_ports = found[words[-1]][0]
                rows += walk(words[-1], dict(zip(child_ports, [nets.get(word, f"{name}.{word}")
                                                               for word in words[1:-1]])))
        return rows

    return walk(cell, {port: port for port in found[cell][0]})


def fingers(path, name):
    """Kit devices in one subcircuit, one a finger."""
    return len(subckts(path)[name][1])


# ----------------------------------------------------------------------------
# Pins and checks
# ----------------------------------------------------------------------------

def test_pins(built):
    _, _, path = built
    assert subckts(path)["dac6"][0] == ["vdd", "vss", "iref", "t1", "t2", "t3", "t4", "t5", "t6", "t7",
                                       "b0", "b1", "b2", "iout"]


def test_netlist_passes_the_device_check(built):
    check_netlist(built[2])


# ----------------------------------------------------------------------------
# Segments
# ----------------------------------------------------------------------------

def test_array_drains_and_bias(built):
    _, _, path = built
    found = subckts(path)
    array = [words for words in instances(path) if words[-1] == "dac6_array"]
    assert len(array) == 1
    ports = found["dac6_array"][0]
    nets = dict(zip(ports, array[0][1:-1]))
    for segment in UNITS:
        assert nets[segment] == f"a_{segment}"
    assert (nets["g"], nets["s"], nets["b"]) == ("vbp", "vdd", "vdd")


def test_array_unit_is_the_study_unit(built):
    sizes, _, path = built
    model, w, l, _ = sizes["source"]
    kit = flatten(path, "dac6_array")
    assert len(kit) == 100
    for words in kit:
        assert words[5] == f"sky130_fd_pr__{model}"
        assert f"w={w:g}" in words and f"l={l:g}" in words
    drains = [words[1] for words in kit]
    assert {segment: drains.count(segment) for segment in UNITS} == UNITS


@pytest.mark.parametrize("segment", sorted(UNITS))
def test_segment_stack(built, segment):
    """Cascode and switch pair of one segment, each with one finger a unit."""
    _, _, path = built
    line = {f"u{k}": f"t{k}" for k in range(1, 8)}.get(segment, segment)
    rows = instances(path)
    cascode = [words for words in rows if words[1:5] == [f"c_{segment}", "vcasc", f"a_{segment}", "vdd"]]
    to_out = [words for words in rows if words[1:5] == ["iout", f"{line}_n", f"c_{segment}", "vdd"]]
    to_dump = [words for words in rows if words[1:5] == ["vss", line, f"c_{segment}", "vdd"]]
    for found in (cascode, to_out, to_dump):
        assert len(found) == 1
        assert fingers(path, found[0][-1]) == UNITS[segment]


def test_one_inverter_a_line(built):
    """Each line drives its complement through one NMOS and one PMOS of the drivers' size."""
    _, _, path = built
    kit = flatten(path, "dac6")
    for line in LINES:
        n = [words for words in kit if words[1:5] == [f"dac6.{line}_n", line, "vss", "vss"]]
        p = [words for words in kit if words[1:5] == [f"dac6.{line}_n", line, "vdd", "vdd"]]
        assert [words[5] for words in n] == ["sky130_fd_pr__nfet_01v8"]
        assert [words[5] for words in p] == ["sky130_fd_pr__pfet_01v8_lvt"]


def test_dump_node_is_vss(built):
    _, _, path = built
    drains = {words[1] for words in instances(path) if words[-1].startswith("dac6_switch")}
    assert drains == {"iout", "vss", "vbp"}


# ----------------------------------------------------------------------------
# Bias
# ----------------------------------------------------------------------------

def test_bias(built):
    sizes, _, path = built
    kit = flatten(path, "dac6")
    count = sizes["reference"][3]

    def between(d, g, s):
        """Kit devices by drain, gate and source; the block's own nets carry its name."""
        return [words for words in kit if words[1:4] == [d, g, s]]

    assert len(between("iref", "iref", "vss")) == count
    assert len(between("dac6.vbp", "iref", "vss")) == count
    assert len(between("dac6.vcasc", "iref", "vss")) == 1
    assert len(between("dac6.vcasc", "dac6.vcasc", "vdd")) == 1
    replica = between("dac6.ra", "dac6.vbp", "vdd")
    assert len(replica) == sizes["replica_units"]
    model, w, l, _ = sizes["source"]
    assert all(words[5] == f"sky130_fd_pr__{model}" and f"w={w:g}" in words and f"l={l:g}" in words
               for words in replica)


def test_reference_mirror_fingers(built):
    sizes, _, path = built
    drains = [words[1] for words in flatten(path, "dac6_ref")]
    count = sizes["reference"][3]
    assert (drains.count("d_ref"), drains.count("d_out1")) == (count, count)


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def placed(cell):
    """(child name, drawn box in the top cell) of every placed child but the vias."""
    found = []
    for inst in cell.top.each_inst():
        child = inst.cell
        if child.name.startswith("via_"):
            continue
        box = db.DBox()
        for layer in dac6_block.DRAWN:
            box += db.Region(child.begin_shapes_rec(cell.layer(layer))).bbox().to_dtype(cell.layout.dbu)
        found.append((child.name, inst.dcplx_trans * box))
    return found


def test_pins_labelled_on_metal_in_the_top_cell(built):
    """Every port has a pin and a label; vbp and vcasc have a label alone, so the extraction keeps their names."""
    _, cell, _ = built
    labels, pins = {}, 0
    for layer in ("met1", "met2", "met3", "met4"):
        for shape in cell.top.shapes(cell.layer(layer, "label")).each():
            labels[shape.text.string] = (layer, shape.dtext.x, shape.dtext.y)
        pins += cell.top.shapes(cell.layer(layer, "pin")).size()
    assert sorted(labels) == sorted(cell.subckt.ports + ["vbp", "vcasc"])
    assert pins == len(cell.subckt.ports)
    for name, (layer, x, y) in labels.items():
        metal = db.Region(cell.top.begin_shapes_rec(cell.layer(layer))).merged()
        point = db.Point(round(x / cell.layout.dbu), round(y / cell.layout.dbu))
        assert metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() == 1, name


def test_pins_on_the_block_edges(built):
    """Lines and rails at the bottom, iref at the top, iout at the right."""
    _, cell, _ = built
    edge = cell.boundary
    for name, (layer, box) in cell.ports.items():
        if name == "iref":
            assert edge.top - box.top < 1.0, name
        elif name == "iout":
            assert edge.right - box.right < 2.0, name
        else:
            assert box.bottom - edge.bottom < 1.0, name


def test_rows_no_wider_than_the_array(built):
    _, cell, _ = built
    children = placed(cell)
    array = [box for name, box in children if name == "dac6_array"][0]
    span = [inst.dbbox() for inst in cell.top.each_inst() if inst.cell.name == "dac6_array"][0]
    rows = [(name, box) for name, box in children if box.top < array.bottom]
    assert len(rows) == 1 + 4 * len(LINES)
    for name, box in rows:
        assert span.left <= box.left and box.right <= span.right, name


def test_area_of_the_floorplan(built):
    """The packed block, against the 47,366 um2 of the cells before they were packed and wired."""
    _, cell, _ = built
    box = cell.boundary
    assert box.width() * box.height() < 26000


def test_rings(built):
    _, cell, _ = built
    assert sorted((ring["cell"], ring["kind"]) for ring in cell.rings) == [
        ("dac6_array", "nwell_tap"), ("dac6_bias_n", "psub_tap"), ("dac6_drivers", "psub_tap")]


def test_matched_groups(built):
    """The array units with the vbp replica in one group, and the iref mirror; no cascode or switch group."""
    sizes, cell, _ = built
    groups = {rule["name"]: rule for rule in cell.stress}
    assert sorted(groups) == ["dac6.match1", "dac6_array.match1", "dac6_ref.match1"]
    top = groups["dac6.match1"]
    assert {name: len(boxes) for name, boxes in top["devices"].items()} == {**UNITS, "replica": sizes["replica_units"]}
    model, w, l, _ = sizes["source"]
    assert (top["model"], top["w"], top["l"]) == (model, w, l)
    sides = {(round(box[2] - box[0], 3), round(box[3] - box[1], 3))
             for boxes in top["devices"].values() for box in boxes}
    assert len(sides) == 1


# ----------------------------------------------------------------------------
# Sizes file
# ----------------------------------------------------------------------------

def test_missing_sizes(tmp_path):
    with pytest.raises(RoadbedError, match="missing"):
        dac6_block.read_sizes(tmp_path / "sizing.toml")


def test_sizes_without_dac_table(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text("[slice]\nbase_units = 2\n")
    with pytest.raises(RoadbedError, match=r"no usable \[dac\] table"):
        dac6_block.read_sizes(path)


def test_garbled_sizes(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text("[dac\nlsb_na = 250\n")
    with pytest.raises(RoadbedError, match=r"no usable \[dac\] table"):
        dac6_block.read_sizes(path)


def test_odd_reference_fingers():
    sizes = dac6_block.read_sizes()
    model, w, l, _ = sizes["reference"]
    sizes["reference"] = (model, w, l, 3)
    with pytest.raises(RoadbedError, match="fingers=3 must be even"):
        dac6_block.dac6(sizes)


# ----------------------------------------------------------------------------
# Other source units of the sizing study
# ----------------------------------------------------------------------------

def test_tall_unit_lifts_the_bias_lines():
    """With the 6/12 unit the vdd spine rises past the cascode's gate, so vcasc leaves on a met3 riser."""
    sizes = dac6_block.read_sizes()
    sizes["source"] = (sizes["source"][0], 6, 12, 1)
    cell = dac6_block.dac6(sizes)
    assert sorted(cell.ports) == sorted(cell.subckt.ports)
    assert cell.boundary.height() > dac6_block.dac6(dac6_block.read_sizes()).boundary.height()


def test_narrow_array_refused():
    """The 4/8 unit gives an array narrower than the segment columns, which the floorplan does not allow."""
    sizes = dac6_block.read_sizes()
    sizes["source"] = (sizes["source"][0], 4, 8, 1)
    with pytest.raises(RoadbedError, match="the segment columns need .* more than the array"):
        dac6_block.dac6(sizes)
