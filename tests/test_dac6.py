# ============================================================================
# test_dac6.py    The dac6 generator's netlist against the plan and sizes
# ============================================================================

from pathlib import Path

import pytest
from conftest import block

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


def fingers(name):
    return int(name.rsplit("_f", 1)[1])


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
        assert fingers(found[0][-1]) == UNITS[segment]


def test_one_inverter_a_line(built):
    _, _, path = built
    inverters = [words[1:3] for words in instances(path) if words[-1] == "dac6_inv"]
    assert sorted(inverters) == sorted([line, f"{line}_n"] for line in LINES)


def test_dump_node_is_vss(built):
    _, _, path = built
    drains = {words[1] for words in instances(path) if words[-1].startswith("pfet_01v8_lvt_w1000_l350")}
    assert drains == {"iout", "vss", "vbp"}


# ----------------------------------------------------------------------------
# Bias
# ----------------------------------------------------------------------------

def test_bias(built):
    sizes, _, path = built
    rows = instances(path)
    assert [words[1:5] for words in rows if words[-1] == "dac6_ref"] == [["iref", "vbp", "vss", "vss"]]
    copies = [words for words in rows if words[1:5] == ["vcasc", "iref", "vss", "vss"]]
    assert len(copies) == 1 and fingers(copies[0][-1]) == 1
    diode = [words for words in rows if words[1:5] == ["vcasc", "vcasc", "vdd", "vdd"]]
    assert len(diode) == 1
    replica = [words for words in rows if words[1:5] == ["ra", "vbp", "vdd", "vdd"]]
    assert len(replica) == sizes["replica_units"]
    assert all(fingers(words[-1]) == 1 for words in replica)


def test_reference_mirror_fingers(built):
    sizes, _, path = built
    drains = [words[1] for words in flatten(path, "dac6_ref")]
    count = sizes["reference"][3]
    assert (drains.count("d_ref"), drains.count("d_out1")) == (count, count)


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
