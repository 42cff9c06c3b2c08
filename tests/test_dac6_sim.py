# ============================================================================
# test_dac6_sim.py    dac6 netlist at full and zero code against hand values
# ============================================================================

import pytest
from conftest import block

from roadbed.sizing import spice

dac6_block = block("dac6")

LINES = [f"t{k}" for k in range(1, 8)] + ["b0", "b1", "b2"]


@pytest.fixture(scope="module")
def points(tmp_path_factory):
    """iout, vbp and vcasc at code 63 and at code 0, tt, 27 C, 1.08 V, output at vdd/2."""
    folder = tmp_path_factory.mktemp("dac6_sim")
    dac6_block.dac6(dac6_block.read_sizes()).netlist(folder / "dac6.spice")
    sources = [f"v{line} {line} 0 1.08" for line in LINES]
    off = [f"alter v{line} dc = 0" for line in LINES]
    deck = "\n".join([
        "* dac6 at codes 63 and 0",
        spice.library("tt"),
        ".temp 27",
        ".include dac6.spice",
        "vdd vdd 0 1.08",
        "iiref vdd iref 1u",
        "vhold hold 0 0.54",
        "vsense iout hold 0",
        *sources,
        "xdut vdd 0 iref t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 iout dac6",
        ".control",
        "op",
        "echo RESULT $&i(vsense) $&v(xdut.vbp) $&v(xdut.vcasc)",
        *off,
        "op",
        "echo RESULT $&i(vsense) $&v(xdut.vbp) $&v(xdut.vcasc)",
        "quit",
        ".endc",
        ".end",
    ])
    rows = spice.figures(spice.run(deck, folder), ("iout", "vbp", "vcasc"))
    assert len(rows) == 2
    return {"full": rows[0], "zero": rows[1]}


def test_full_scale_by_hand(points):
    # iref 1 uA on four replica units gives 250 nA a unit; 63 units give 15.75 uA
    lsb = (points["full"]["iout"] - points["zero"]["iout"]) / 63
    assert lsb == pytest.approx(250e-9, rel=0.05)


def test_zero_code_sources_nothing(points):
    assert abs(points["zero"]["iout"]) < 0.01 * 250e-9


def test_bias_inside_the_supply(points):
    for point in points.values():
        assert 0 < point["vcasc"] < point["vbp"] < 1.08
