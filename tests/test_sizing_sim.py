# ============================================================================
# test_sizing_sim.py    Pelgrom and second simulation of the chosen fingers
# ============================================================================

import json
import pickle
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest
from pygmid import Lookup

from roadbed import tech
from roadbed.sizing import dac, spice, study, tables

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases"
SIZES  = ROOT / "blocks" / "sizing.toml"
MC     = CASES / "sizing_unit_mc.out"
POINTS = CASES / "sizing_points.json"
RERUN  = "rerun tests/cases/sizing_fixtures.py"

# committed sweeps: file, block of blocks/sizing.toml, |VDS| and VSB
SOURCE = (CASES / "sizing_source.raw", ("dac", "source"),  (0.26, 0.30, 0.34), (0.0, 0.2))
INPUT  = (CASES / "sizing_input.raw",  ("slice", "input"), (0.46, 0.50, 0.54), (0.2, 0.3, 0.4))

SOURCE_VDS    = 0.3
PELGROM_RATIO = (0.75, 1.33)
TOLERANCE     = 0.02


def chosen(block):
    return tomllib.loads(SIZES.read_text())[block[0]][block[1]]


def stamped(path, head, model, w, l):
    """Fails with a clear message when a fixture was made for other sizes than blocks/sizing.toml."""
    found = re.search(r"(\w+_01v8\w*) w=([\d.]+) l=([\d.]+)", head)
    if "sizing_fixtures.py" not in head or not found:
        pytest.fail(f"{path.name} carries no fixture stamp; {RERUN}")
    made = (found.group(1), float(found.group(2)), float(found.group(3)))
    if made != (model, float(w), float(l)):
        pytest.fail(f"{path.name} was made for {made[0]} {made[1]:g}/{made[2]:g}, blocks/sizing.toml has "
                    f"{model} {w:g}/{l:g}; {RERUN}")


def fixture_table(monkeypatch, tmp_path, sweep):
    """pygmid Lookup of one chosen finger, assembled from its committed two-bias sweep."""
    path, block, vds, vsb = sweep
    part = chosen(block)
    model, w, l = part["model"], float(part["w"]), float(part["l"])
    stamped(path, path.read_text().splitlines()[0], model, w, l)
    vectors = tables.read_raw(path)

    # grid of the fixture, VGS as swept
    gates = tuple(sorted({round(float(value), 6) for value in np.abs(vectors["v(g)"])}))
    assert np.allclose(np.diff(gates), 0.01, atol=tables.MATCH), f"{path.name}: VGS step is not 10 mV"
    monkeypatch.setattr(tables, "DEVICES", {model: {"widths": (w,), "lengths": (l,)}})
    monkeypatch.setattr(tables, "VGS", gates)
    monkeypatch.setattr(tables, "VDS", vds)
    monkeypatch.setattr(tables, "VSB", vsb)

    # Finger k sits on body node bk. Each is handed to assemble as finger 0
    # of its own run so that the study's assembly reads the fixture unchanged.
    raws = {}
    for index, bias in enumerate(vsb):
        own = f"@m.x{index}."
        run = {name.replace(own, "@m.x0."): values for name, values in vectors.items()
               if not re.fullmatch(r"v\(b\d+\)", name) and ("@m.x" not in name or own in name)}
        run["v(b)"] = vectors[f"v(b{index})"]
        raws[float(bias)] = run
    table = tables.assemble(model, "tt", 27, raws)[w]
    file = tmp_path / f"{path.stem}.pkl"
    file.write_bytes(pickle.dumps(table))
    return Lookup(str(file)), (model, w, l)


def mismatch_sigma():
    part = chosen(SOURCE[1])
    text = MC.read_text()
    stamped(MC, text.splitlines()[0], part["model"], part["w"], part["l"])
    samples = spice.figures(text, dac.MISMATCH_FIGURES, MC.name)
    assert len(samples) == study.MC_SAMPLES
    return study.sigma_pct([s["unit1"] for s in samples], [s["unit2"] for s in samples])[0]


def finger_currents():
    """{code: current of one input finger} at tt from the slice, for the chosen input."""
    part = chosen(INPUT[1])
    points = json.loads(POINTS.read_text())
    head = f"{points.get('generated_by', '')} {points['device']} w={points['w']:g} l={points['l']:g}"
    stamped(POINTS, head, part["model"], part["w"], part["l"])
    if points["fingers"] != part["fingers"]:
        pytest.fail(f"{POINTS.name} was made for {points['fingers']} input fingers, blocks/sizing.toml has "
                    f"{part['fingers']}; {RERUN}")
    return {int(code): current for code, current in points["id_input"].items()}


# ----------------------------------------------------------------------------
# Pelgrom estimate against the Monte Carlo
# ----------------------------------------------------------------------------

def test_pelgrom_against_monte_carlo(monkeypatch, tmp_path):
    table, (model, w, l) = fixture_table(monkeypatch, tmp_path, SOURCE)
    sigma_u = mismatch_sigma()
    pelgrom, point = study.pelgrom_pct(table, (w, l, 1), SOURCE_VDS)
    ratio = sigma_u / pelgrom
    low, high = PELGROM_RATIO
    assert low <= ratio <= high, (f"sigma_u {sigma_u:.3f} % from the Monte Carlo against {pelgrom:.3f} % from "
                                  f"gm/ID = {point['gm_id']:.2f} /V, ratio {ratio:.3f}")


# ----------------------------------------------------------------------------
# Second simulation of the table points
# ----------------------------------------------------------------------------
# Each finger is held at the study's body bias, a grid point of the table.
# All three fingers share one ngspice run.


@pytest.fixture(scope="module")
def second(tmp_path_factory):
    """{finger: {quantity: ngspice over table, less 1}} of each finger alone at its predicted bias."""
    folder = tmp_path_factory.mktemp("second")
    process, temp, vdd = study.corners()["tt"]
    with pytest.MonkeyPatch.context() as monkeypatch:
        source, source_size = fixture_table(monkeypatch, folder, SOURCE)
        pair, input_size = fixture_table(monkeypatch, folder, INPUT)
    currents = finger_currents()

    # finger, table, current, |VDS| and VSB of each case
    biases = {
        "source":   (source_size, source, study.LSB,                       SOURCE_VDS,     0.0),
        "code 0":   (input_size,  pair,   currents[0],                     study.PAIR_VDS, study.PAIR_VSB["low"]),
        "code 63":  (input_size,  pair,   currents[study.FULL_CODE],       study.PAIR_VDS, study.PAIR_VSB["high"]),
    }

    deck = ["second simulation of the chosen source and input fingers", spice.library(process), f".temp {temp}"]
    control, prints, points = [".control", "op"], [], {}
    for index, (name, ((model, w, l), table, current, vds, vsb)) in enumerate(biases.items()):
        points[name] = tables.operating_point(table, l, current, vds, vsb)
        sign = 1 if tech.DEVICES[model]["type"] == "n" else -1
        deck += [f"vg{index} g{index} 0 {sign * points[name]['vgs']:.6f}",
                 f"vd{index} d{index} 0 {tables.number(sign * vds)}",
                 f"vb{index} b{index} 0 {tables.number(-sign * vsb)}",
                 f"x{index} d{index} g{index} 0 b{index} {tech.PREFIX}{model} w={w:g} l={l:g}"]
        control += [f"let id{index} = abs({spice.vector(model, index, 'id')})",
                    f"let gm{index} = {spice.vector(model, index, 'gm')}"]
        prints += [f"$&id{index}", f"$&gm{index}"]
    deck += control + ["echo RESULT " + " ".join(prints), "quit", ".endc", ".end"]
    names = [f"{quantity}{index}" for index in range(len(biases)) for quantity in ("id", "gm")]
    found = spice.figure_row(spice.run("\n".join(deck), folder / "run"), names, "second simulation")

    return {name: {quantity: found[f"{quantity}{index}"] / points[name][quantity] - 1 for quantity in ("id", "gm")}
            for index, name in enumerate(biases)}


def report(errors):
    return ", ".join(f"{name} {quantity} {100 * error:+.2f} %"
                     for name, found in errors.items() for quantity, error in found.items())


def test_tables_against_second_simulation(second):
    assert all(abs(error) <= TOLERANCE for errors in second.values() for error in errors.values()), report(second)
