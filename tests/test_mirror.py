# ============================================================================
# test_mirror.py    Mirror ports, finger counts, centroids and dummies
# ============================================================================

import pytest

from roadbed import RoadbedError, mirror
from roadbed.mirror import centroids


def drain_nets(cell):
    return [port for port in cell.subckt.ports if port.startswith("d_")]


def build(*args, **kwargs):
    """A mirror whose recorded device centroids all coincide."""
    cell = mirror(*args, **kwargs)
    assert len(cell.centroids) == len(drain_nets(cell))
    assert max(cell.centroids) - min(cell.centroids) <= 1e-9, cell.centroids
    return cell


def test_ports():
    cell = build("nfet_01v8_lvt", 1.0, 0.5, ratio=(1, 2, 3), fingers=4)
    assert list(cell.ports) == cell.subckt.ports == ["d_ref", "d_out1", "d_out2", "s", "b"]


# ----------------------------------------------------------------------------
# Fingers
# ----------------------------------------------------------------------------

# Every two-finger unit stands on its own island with `ends` dummies at each end
@pytest.mark.parametrize("ratio, fingers, dummies, ends", [
    ((1, 1),    4, True, 1),
    ((1, 2),    2, 0,    0),
    ((2, 1, 3), 4, 2,    2),
])
def test_one_line_per_finger(ratio, fingers, dummies, ends, kit_lines):
    lines = kit_lines(build("nfet_01v8", 0.5, 0.5, ratio=ratio, fingers=fingers, dummies=dummies))
    active = fingers * sum(ratio)
    assert len(lines) == active + 2 * ends * (active // 2)
    for words in lines:
        assert not any(word.lower().startswith(("nf=", "m=", "mult=")) for word in words)


def test_default_fingers(kit_lines):
    lines = kit_lines(build("nfet_01v8", 0.5, 0.5, ratio=(1, 1), dummies=0))
    assert sum(words[2] == "d_ref" for words in lines) == 2 * 4


@pytest.mark.parametrize("ratio, fingers", [((1, 1), 4), ((1, 2), 2), ((2, 1, 3), 4)])
def test_centroid(ratio, fingers, read_back, kit_lines):
    cell = build("nfet_01v8_lvt", 1.0, 0.5, ratio=ratio, fingers=fingers)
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


# ----------------------------------------------------------------------------
# Dummies and terminals
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("dummies", [1, 2])
def test_dummies(dummies, kit_lines):
    cell = build("nfet_01v8", 1.0, 0.5, ratio=(1, 2), fingers=2, dummies=dummies)
    lines = kit_lines(cell)
    islands = (2 * 1 + 2 * 2) // 2

    # The row starts and ends on dummies, and every island carries its own
    for words in lines[:dummies] + lines[-dummies:]:
        assert words[2] == "b"
    tied = [words[1:5] for words in lines if words[2] == "b"]
    assert len(tied) == 2 * dummies * islands
    for drain, gate, source, bulk in tied:
        assert (drain, source, bulk) == ("s", "s", "b")
        assert {drain, gate, source}.isdisjoint(drain_nets(cell))


@pytest.mark.parametrize("dummies", [
    0,
    2,
    True,
])
def test_active_drain_and_source(dummies, kit_lines):
    cell = build("nfet_01v8", 1.0, 0.5, ratio=(1, 1), fingers=4, dummies=dummies)
    for _, drain, gate, source, _ in (words[:5] for words in kit_lines(cell)):
        if gate == "d_ref":
            assert drain in drain_nets(cell) and source == "s"


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

# Two or more odd unit counts have no common centroid
@pytest.mark.parametrize("ratio, fingers", [
    ((1, 1),    2),
    ((1, 2, 3), 2),
    ((2, 1, 3), 2),
])
def test_refused_off_centre(ratio, fingers):
    with pytest.raises(RoadbedError) as fault:
        mirror("nfet_01v8", 0.5, 0.5, ratio=ratio, fingers=fingers)
    message = str(fault.value)
    assert f"ratio={ratio}" in message
    assert "double the fingers" in message and f"fingers={2 * fingers}" in message


# Units 3, 3 and 1 do share a centroid, in the order 0 1 1 2 0 0 1
def test_centred_with_two_odd_counts():
    assert centroids([0, 1, 1, 2, 0, 0, 1], 3) == [0.0, 0.0, 0.0]
    build("nfet_01v8", 0.5, 0.5, ratio=(3, 3, 1), fingers=2)


def test_refused_odd_device():
    with pytest.raises(RoadbedError, match="fingers=3 gives the reference 3 fingers"):
        mirror("nfet_01v8", 0.5, 0.5, ratio=(1, 2), fingers=3)


@pytest.mark.parametrize("ratio", [(1,), (1, 0), (1, 1.5), (1, True), "11"])
def test_refused_ratio(ratio):
    with pytest.raises(RoadbedError, match="ratio"):
        mirror("nfet_01v8", 0.5, 0.5, ratio=ratio, fingers=4)
