# ============================================================================
# test_mirror.py    Mirror ports, finger counts, centroids and dummies
# ============================================================================

import pytest

from roadbed import mirror


def drain_nets(cell):
    return [port for port in cell.subckt.ports if port.startswith("d_")]


def test_ports():
    cell = mirror("nfet_01v8_lvt", 1.0, 0.5, ratio=(1, 2, 3), fingers=2)
    assert list(cell.ports) == cell.subckt.ports == ["d_ref", "d_out1", "d_out2", "s", "b"]


@pytest.mark.parametrize("ratio, fingers, dummies, ends", [
    ((1, 1), 2, True, 1),
    ((1, 2), 2, 0, 0),
    ((2, 1, 3), 2, 2, 2),
])
def test_one_line_per_finger(ratio, fingers, dummies, ends, kit_lines):
    lines = kit_lines(mirror("nfet_01v8", 0.5, 0.5, ratio=ratio, fingers=fingers, dummies=dummies))
    assert len(lines) == fingers * sum(ratio) + 2 * ends
    for words in lines:
        assert not any(word.lower().startswith(("nf=", "m=", "mult=")) for word in words)


@pytest.mark.parametrize("ratio, fingers", [((1, 1), 4), ((1, 2), 2)])
def test_centroid(ratio, fingers, read_back, kit_lines):
    cell = mirror("nfet_01v8_lvt", 1.0, 0.5, ratio=ratio, fingers=fingers)
    gates = read_back(cell).gates()
    lines = kit_lines(cell)
    assert len(gates) == len(lines)

    # Gates left to right pair with device lines in netlist order
    places = {}
    for gate, words in zip(gates, lines):
        drain, net, source = words[1:4]
        if net == "d_ref":
            (owner,) = {drain, source} - {"s"}
            places.setdefault(owner, []).append(gate.bbox().center().x)
    centres = {net: sum(positions) / len(positions) for net, positions in places.items()}

    assert sorted(centres) == sorted(drain_nets(cell))
    for net in drain_nets(cell)[1:]:
        assert centres[net] == pytest.approx(centres["d_ref"], abs=1)


@pytest.mark.parametrize("dummies", [1, 2])
def test_dummies(dummies, kit_lines):
    cell = mirror("nfet_01v8", 1.0, 0.5, ratio=(1, 2), fingers=2, dummies=dummies)
    lines = kit_lines(cell)
    for _, drain, gate, source, _ in (words[:5] for words in lines[:dummies] + lines[-dummies:]):
        assert gate == "b"
        assert {drain, gate, source}.isdisjoint(drain_nets(cell))


@pytest.mark.parametrize("dummies", [
    0,
    2,
    True,
])
def test_active_drain_and_source(dummies, kit_lines):
    cell = mirror("nfet_01v8", 1.0, 0.5, ratio=(1, 1), fingers=2, dummies=dummies)
    for _, drain, gate, source, _ in (words[:5] for words in kit_lines(cell)):
        if gate == "d_ref":
            assert drain in drain_nets(cell) and source == "s"
