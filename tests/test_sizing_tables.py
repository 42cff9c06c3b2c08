# ============================================================================
# test_sizing_tables.py    Operating-point tables, parser and second simulation
# ============================================================================

import pickle
from pathlib import Path

import numpy as np
import pytest
from pygmid import Lookup

from roadbed.sizing import spice, tables
from roadbed.sizing.spice import SpiceError

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "sizing_table_small.raw"
PFET  = CASES / "sizing_table_pfet.raw"

UT    = 0.02585       # V at 27 C
SLOPE = 1.3


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_pfet_deck_negates_the_sweep():
    text = tables.deck("pfet_01v8_lvt", "ff", 85, 0.2).splitlines()
    assert text[0].startswith("operating-point table")
    assert text[1] == spice.library("ff") and text[2] == ".temp 85"
    assert "vb b 0 0.2" in text
    assert "dc vg 0 -1.32 -0.01 vd -0.02 -1.3 -0.04" in text
    assert "x0 d g 0 b sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35" in text
    assert sum(line.startswith("x") for line in text) == 5 * 8
    assert text[-5:] == ["set filetype=ascii", "write table.raw", "quit", ".endc", ".end"]


def test_nfet_deck():
    text = tables.deck("nfet_01v8_lvt", "tt", 27, 0.4).splitlines()
    assert "vb b 0 -0.4" in text
    assert "dc vg 0 1.32 0.01 vd 0.02 1.3 0.04" in text
    assert "x11 d g 0 b sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5" in text
    assert any("@m.x19.msky130_fd_pr__nfet_01v8_lvt[vdsat]" in line for line in text)


def test_unknown_device():
    with pytest.raises(SpiceError, match="nokit"):
        tables.deck("nokit", "tt", 27, 0.0)


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------

def test_read_raw():
    vectors = tables.read_raw(SMALL)
    assert len(vectors) == 9
    assert np.allclose(vectors["v(g)"], [0.6, 0.7, 0.6, 0.7])
    assert np.allclose(vectors["v(d)"], [0.1, 0.1, 0.5, 0.5])
    assert (vectors["i(@m.x0.msky130_fd_pr__nfet_01v8_lvt[id])"] > 0).all()


FAULTS = {
    "garbled":   (lambda text: text.replace("4.642751517766640e-06", "4.6427x1517766640e-06"), "not a number"),
    "truncated": (lambda text: "\n".join(text.splitlines()[:-5]),                               "whole points"),
    "header":    (lambda text: text.replace("Plotname: DC transfer characteristic\n", ""),       "Plotname"),
    "points":    (lambda text: text.replace("No. Points: 4", "No. Points: 5"),                   "expected 50"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_read_raw_faults(tmp_path, fault):
    change, message = FAULTS[fault]
    path = tmp_path / f"{fault}.raw"
    text = SMALL.read_text()
    path.write_text(change(text))
    assert path.read_text() != text
    with pytest.raises(SpiceError, match=message) as raised:
        tables.read_raw(path)
    assert str(path) in str(raised.value)


# ----------------------------------------------------------------------------
# Assembly
# ----------------------------------------------------------------------------

@pytest.fixture
def fixture_grid(monkeypatch):
    def grid(device, w, l, vgs=(0.6, 0.7), vsb=(0.2,)):
        monkeypatch.setattr(tables, "DEVICES", {device: {"widths": (w,), "lengths": (l,)}})
        monkeypatch.setattr(tables, "VGS", vgs)
        monkeypatch.setattr(tables, "VDS", (0.1, 0.5))
        monkeypatch.setattr(tables, "VSB", vsb)
    return grid


def test_assemble_nfet(fixture_grid):
    fixture_grid("nfet_01v8_lvt", 4, 1)
    vectors = tables.read_raw(SMALL)
    table = tables.assemble("nfet_01v8_lvt", "tt", 27, {0.2: vectors})[4.0]
    for key in ("ID", "GM", "GDS", "VT", "VDSAT"):
        assert table[key].shape == (1, 2, 2, 1)
    current = vectors["i(@m.x0.msky130_fd_pr__nfet_01v8_lvt[id])"]
    assert table["ID"][0, 1, 0, 0] == current[1] and table["ID"][0, 0, 1, 0] == current[2]
    assert table["W"] == 4.0 and list(table["L"]) == [1.0]
    assert table["INFO"]["DEVICE"] == "nfet_01v8_lvt"


def test_assemble_pfet_magnitudes(fixture_grid):
    fixture_grid("pfet_01v8_lvt", 8, 16)
    vectors = tables.read_raw(PFET)
    assert (vectors["v(g)"] < 0).all() and (vectors["v(d)"] < 0).all() and (vectors["v(b)"] > 0).all()
    table = tables.assemble("pfet_01v8_lvt", "ff", 85, {0.2: vectors})[8.0]
    assert list(table["VGS"]) == [0.6, 0.7] and list(table["VDS"]) == [0.1, 0.5] and list(table["VSB"]) == [0.2]
    for key in ("ID", "GM", "GDS", "VT", "VDSAT"):
        assert (table[key] > 0).all(), key
    assert (table["ID"][0, 1] > table["ID"][0, 0]).all()
    assert 0.3 < table["VT"].min() < 0.7


def test_assemble_grid_mismatch(fixture_grid):
    fixture_grid("nfet_01v8_lvt", 4, 1, vgs=(0.6, 0.7, 0.8))
    with pytest.raises(SpiceError, match="expected 6"):
        tables.assemble("nfet_01v8_lvt", "tt", 27, {0.2: tables.read_raw(SMALL)})

    fixture_grid("nfet_01v8_lvt", 4, 1, vsb=(0.4,))
    with pytest.raises(SpiceError, match="v\\(b\\)"):
        tables.assemble("nfet_01v8_lvt", "tt", 27, {0.4: tables.read_raw(SMALL)})


def test_assemble_vector_faults(fixture_grid):
    fixture_grid("nfet_01v8_lvt", 4, 1)
    name = "i(@m.x0.msky130_fd_pr__nfet_01v8_lvt[id])"

    vectors = tables.read_raw(SMALL)
    del vectors["v(@m.x0.msky130_fd_pr__nfet_01v8_lvt[vth])"]
    with pytest.raises(SpiceError, match="8 vectors, expected 9"):
        tables.assemble("nfet_01v8_lvt", "tt", 27, {0.2: vectors})

    vectors = tables.read_raw(SMALL)
    vectors[name] = -vectors[name]
    with pytest.raises(SpiceError, match="ID is negative"):
        tables.assemble("nfet_01v8_lvt", "tt", 27, {0.2: vectors})


def test_lookup_missing(tmp_path):
    with pytest.raises(SpiceError, match="nfet_01v8_lvt_tt_27_w4.pkl"):
        tables.lookup(tmp_path, "nfet_01v8_lvt", "tt", 27, 4)


# ----------------------------------------------------------------------------
# Operating points of a synthetic table
# ----------------------------------------------------------------------------

def law(vgs, l, vds, vsb):
    """EKV drain current, exponential in weak inversion, of a W=4 finger."""
    vth = 0.4 + 0.1 * vsb
    inversion = np.log1p(np.exp((vgs - vth) / (2 * SLOPE * UT))) ** 2
    return 2e-6 * (4 / l) * inversion * (1 - np.exp(-vds / UT)) * (1 + 0.05 * vds)


@pytest.fixture(scope="module")
def synthetic(tmp_path_factory):
    lengths = np.array([1.0, 2.0])
    gate    = np.array(tables.ramp(0.0, 1.0, 0.01))
    drain   = np.array([0.1, 0.5, 0.9])
    bias    = np.array([0.0, 0.2])
    grid = np.meshgrid(lengths, gate, drain, bias, indexing="ij")
    current = law(grid[1], grid[0], grid[2], grid[3])
    data = {"L": lengths, "VGS": gate, "VDS": drain, "VSB": bias, "W": 4.0,
            "ID": current, "GM": np.gradient(current, gate, axis=1), "GDS": np.gradient(current, drain, axis=2),
            "VT": 0.4 + 0.1 * grid[3], "VDSAT": np.full(current.shape, 0.1)}
    path = tmp_path_factory.mktemp("synthetic") / "table.pkl"
    path.write_bytes(pickle.dumps(data))
    return Lookup(str(path))


@pytest.mark.parametrize("vgs", [0.1537, 0.3312, 0.4245, 0.5071, 0.7394, 0.9606])
@pytest.mark.parametrize("l, vsb", [(1, 0.0), (2, 0.2)])
def test_vgs_recovered(synthetic, vgs, l, vsb):
    current = float(law(vgs, l, 0.5, vsb))
    point = tables.operating_point(synthetic, l, current, 0.5, vsb)
    assert point["vgs"] == pytest.approx(vgs, abs=0.2e-3)
    assert point["id"] == current and point["gm_id"] == pytest.approx(point["gm"] / current)


def test_width_scaling(synthetic):
    alone = tables.operating_point(synthetic, 1, 2e-6, 0.5)
    double = tables.operating_point(synthetic, 1, 4e-6, 0.5, w=8)
    assert double["vgs"] == pytest.approx(alone["vgs"], abs=1e-9)
    assert double["gm"] == pytest.approx(2 * alone["gm"]) and double["gds"] == pytest.approx(2 * alone["gds"])


@pytest.mark.parametrize("arguments, message", [
    ((1, 1.0, 0.5),         "above"),
    ((1, 1e-15, 0.5),       "below"),
    ((1.5, 1e-6, 0.5),      "L=1.5"),
    ((1, 1e-6, 1.2),        "VDS=1.2"),
    ((1, 1e-6, 0.5, 0.3),   "VSB=0.3"),
])
def test_operating_point_refusals(synthetic, arguments, message):
    with pytest.raises(SpiceError, match=message):
        tables.operating_point(synthetic, *arguments)


def test_gm_id_curve(synthetic):
    gm_id, density = tables.gm_id_curve(synthetic, 1, 0.5)
    assert len(gm_id) == len(density) == 101
    assert (np.diff(density) > 0).all()
    assert gm_id[5] == pytest.approx(1 / (SLOPE * UT), rel=0.05)


# ----------------------------------------------------------------------------
# Live sweep and second simulation
# ----------------------------------------------------------------------------

def test_sweep_against_second_simulation(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "DEVICES", {"nfet_01v8_lvt": {"widths": (4,), "lengths": (1, 2)}})
    monkeypatch.setattr(tables, "VGS", tables.ramp(0.3, 0.7, 0.01))
    monkeypatch.setattr(tables, "VDS", (0.3, 0.5, 0.7))
    monkeypatch.setattr(tables, "VSB", (0.0, 0.2))
    monkeypatch.setattr(tables, "CORNERS", (("tt", 27),))

    root = tmp_path / "sizing"
    paths = tables.sweep(root, workers=2)
    assert [path.name for path in paths] == ["nfet_01v8_lvt_tt_27_w4.pkl"]
    table = tables.lookup(root, "nfet_01v8_lvt", "tt", 27, 4)
    assert table["ID"].shape == (2, 41, 3, 2)
    point = tables.operating_point(table, 1, 1.5e-6, 0.5, 0.2)

    # same finger alone at the predicted bias
    device = "@m.x0.msky130_fd_pr__nfet_01v8_lvt"
    deck = ["second simulation of one table point", spice.library("tt"), ".temp 27",
            f"vg g 0 {point['vgs']:.6f}", "vd d 0 0.5", "vb b 0 -0.2",
            "x0 d g 0 b sky130_fd_pr__nfet_01v8_lvt w=4 l=1",
            ".control", "op", f"let current = {device}[id]", f"let gm = {device}[gm]",
            "echo RESULT $&current $&gm", "quit", ".endc", ".end"]
    found = spice.figure_row(spice.run("\n".join(deck), tmp_path / "second"), ("id", "gm"))
    assert found["id"] == pytest.approx(1.5e-6, rel=0.02)
    assert found["gm"] == pytest.approx(point["gm"], rel=0.02)

    # a second sweep reuses the table
    def refuse(decks, root, workers=None):
        raise AssertionError(f"decks run again: {sorted(decks)}")
    monkeypatch.setattr(spice, "run_all", refuse)
    assert tables.sweep(root) == paths
