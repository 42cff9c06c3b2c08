# ============================================================================
# test_mos.py    MOS gate geometry, implants and finger lines
# ============================================================================

import pytest

from roadbed import mos, tech
from roadbed.mos import SD

DEVICES = ["nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_01v8"]
SIZES = [(0.42, 0.35, 1), (3.0, 1.5, 4)]


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("w, l, fingers", SIZES)
def test_gates(device, w, l, fingers, read_back):
    gates = read_back(mos(device, w, l, fingers)).gates()
    assert len(gates) == fingers
    for gate in gates:
        assert gate.is_box()
        assert (gate.bbox().width(), gate.bbox().height()) == (tech.nm(l), tech.nm(w))


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("w, l, fingers", SIZES)
def test_implants(device, w, l, fingers, read_back):
    drawn = read_back(mos(device, w, l, fingers))
    gates = drawn.region("poly") & drawn.region("diff")
    lvtn = drawn.region("lvtn")

    if tech.DEVICES[device]["lvt"]:
        assert not gates.is_empty()
        assert (gates - lvtn).is_empty()
    else:
        assert lvtn.is_empty()
    if tech.DEVICES[device]["type"] == "p":
        assert (drawn.region("diff") - drawn.region("nwell")).is_empty()


@pytest.mark.parametrize("device", DEVICES)
def test_one_line_per_finger(device, kit_lines):
    lines = kit_lines(mos(device, 1.0, 0.5, fingers=3))
    assert len(lines) == 3
    for words in lines:
        assert not any(word.lower().startswith(("nf=", "m=", "mult=")) for word in words)


@pytest.mark.parametrize("w, l, fingers", SIZES)
def test_diffusion_lengths(w, l, fingers, kit_lines):
    lines = kit_lines(mos("nfet_01v8_lvt", w, l, fingers))
    values = [dict(word.split("=") for word in words if "=" in word) for words in lines]
    island = tech.snap((fingers + 1) * SD + fingers * l)
    for index, value in enumerate(values):
        assert (float(value["w"]), float(value["l"])) == (w, l)
        assert float(value["sa"]) == pytest.approx(SD + index * (SD + l))
        assert float(value["sa"]) + l + float(value["sb"]) == pytest.approx(island)


@pytest.mark.parametrize("height", [None, 0.40])
def test_rail_height(height):
    """The d and s rails take the height asked for; the default stays the row's."""
    from roadbed.mos import RAIL_H
    cell = mos("pfet_01v8_lvt", 1, 0.35, fingers=2, **({} if height is None else {"rail_height": height}))
    for port in ("d", "s"):
        layer, box = cell.ports[port]
        assert layer == "met2"
        assert box.height() == pytest.approx(RAIL_H if height is None else height)
