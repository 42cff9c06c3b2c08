# ============================================================================
# test_ringcheck.py    Guard ring check on small drawn rings
# ============================================================================

import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest
from conftest import rects_gds

from roadbed.checks.rings import FORMAT, RingCheckError, check, main

CASES = Path(__file__).resolve().parent / "cases"
PLACE = re.compile(r"at \((-?[\d.]+), (-?[\d.]+)\), ([a-z ]+?)(?= and |;|$)")


def draw(tmp_path, name, rules=None):
    """GDS of a case's rectangle list, with its rule file beside it."""
    gds = rects_gds(CASES / f"{name}.rects", tmp_path / f"{name}.gds")
    text = json.dumps(rules) if rules is not None else (CASES / f"{name}.ring.json").read_text()
    gds.with_suffix(".ring.json").write_text(text)
    return gds


def rules(name):
    return json.loads((CASES / f"{name}.ring.json").read_text())


def places(message):
    return [(float(x), float(y), where) for x, y, where in PLACE.findall(message)]


# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["ring_closed", "ring_spur", "ring_wire"])
def test_closed(tmp_path, name):
    [result] = check(draw(tmp_path, name))
    assert result.ok
    assert result.message == f"ring {name}.ring1 (psub_tap, cell {name}): closed on tap, li, met1, at least 0.330 um wide"


def test_gap_of_one_step(tmp_path):
    [result] = check(draw(tmp_path, "ring_gap"))
    assert not result.ok
    assert "ring open on met1 at" in result.message
    [(x, y, where)] = places(result.message)
    assert where == "left side" and -0.83 <= x <= -0.50 and 1.200 <= y <= 1.205


def test_five_nm_under_minimum(tmp_path):
    [result] = check(draw(tmp_path, "ring_narrow"))
    assert not result.ok
    assert "ring too narrow on li at" in result.message
    assert any(where == "top side" and 3.50 <= y <= 3.825 for x, y, where in places(result.message))


def test_exactly_minimum(tmp_path):
    data = rules("ring_narrow")
    data["rings"][0]["min_width"] = 0.325
    [result] = check(draw(tmp_path, "ring_narrow", data))
    assert result.ok, result.message


def test_corner_cut(tmp_path):
    [result] = check(draw(tmp_path, "ring_corner"))
    assert "ring open on li at" in result.message
    [(x, y, where)] = places(result.message)
    assert where == "lower left corner" and -0.83 <= x <= -0.50 and -0.83 <= y <= -0.50


def test_layer_not_drawn(tmp_path):
    data = rules("ring_closed")
    data["rings"][0]["layers"]["met2"] = [69, 20]
    [result] = check(draw(tmp_path, "ring_closed", data))
    assert not result.ok
    assert "ring open on met2, nothing drawn" in result.message


@pytest.mark.parametrize("order", [1, -1])
def test_one_of_two_open(tmp_path, order):
    data = rules("ring_pair")
    data["rings"] = data["rings"][::order]
    results = check(draw(tmp_path, "ring_pair", data))
    assert [result.name for result in results] == [ring["name"] for ring in data["rings"]]
    assert {result.name: result.ok for result in results} == {"pair.ring_a": True, "pair.ring_b": False}

    # Place in ring_b's own coordinates, not those of the top cell
    [message] = [result.message for result in results if not result.ok]
    assert message.startswith("ring pair.ring_b (nwell_tap, cell ring_b): ring open on li at")
    [(x, y, where)] = places(message)
    assert where == "right side" and 2.30 <= x <= 2.63 and 0.90 <= y <= 1.10


def test_hand_drawn(tmp_path):
    # met1 ring 0.20 wide around (0, 0) to (2, 2), bottom side cut from x = 0.80 to 1.00
    layout = db.Layout()
    top = layout.create_cell("hand")
    met1 = layout.layer(68, 20)
    for box in [(-0.4, -0.4, -0.2, 2.4), (2.2, -0.4, 2.4, 2.4), (-0.2, 2.2, 2.2, 2.4),
                (-0.2, -0.4, 0.8, -0.2), (1.0, -0.4, 2.2, -0.2)]:
        top.shapes(met1).insert(db.DBox(*box))
    ring = {"name": "hand.ring1", "cell": "hand", "kind": "psub_tap", "net": "b",
            "layers": {"met1": [68, 20]}, "enclosed": [0.0, 0.0, 2.0, 2.0], "min_width": 0.2}
    (tmp_path / "hand.ring.json").write_text(json.dumps({"format": FORMAT, "top": "hand", "rings": [ring]}))
    layout.write(str(tmp_path / "hand.gds"))
    [result] = check(tmp_path / "hand.gds")
    assert not result.ok
    [(x, y, where)] = places(result.message)
    assert where == "bottom side" and 0.80 <= x <= 1.00 and -0.40 <= y <= -0.20

    # Gap filled
    top.shapes(met1).insert(db.DBox(0.8, -0.4, 1.0, -0.2))
    layout.write(str(tmp_path / "hand.gds"))
    [result] = check(tmp_path / "hand.gds")
    assert result.ok, result.message


# ----------------------------------------------------------------------------
# Checks that cannot run
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("fault, words", [
    ("no_gds",    r"GDS .*ring_closed\.gds is missing"),
    ("no_rules",  r"rule file .*ring_closed\.ring\.json is missing"),
    ("garbled",   r"ring_closed\.ring\.json is not JSON"),
    ("no_width",  r"ring_closed\.ring\.json: ring 1 has no field 'min_width'"),
])
def test_missing_or_garbled(tmp_path, capsys, fault, words):
    gds = draw(tmp_path, "ring_closed")
    if fault == "no_gds":
        gds.unlink()
    elif fault == "no_rules":
        gds.with_suffix(".ring.json").unlink()
    else:
        shutil.copy(CASES / f"{fault}.ring.json", gds.with_suffix(".ring.json"))
    with pytest.raises(RingCheckError, match=words):
        check(gds)
    assert main([str(gds)]) == 2
    assert re.search(words, capsys.readouterr().err)


def bad_ring(**fields):
    def change(data):
        data["rings"][0].update(fields)
    return change


@pytest.mark.parametrize("change, words", [
    (bad_ring(cell="ring_absent"),                      "has no cell 'ring_absent'"),
    (lambda data: data.update(format="x"),              "format"),
    (lambda data: data.update(rings=[]),                "no rings"),
    (bad_ring(enclosed=[4.0, 0.0, 0.0, 3.0]),           "empty or inverted"),
    (bad_ring(enclosed=[0.0, 0.0, 4.0, float("inf")]),  "finite"),
    (bad_ring(min_width=0),                             "min_width must be a positive"),
    (bad_ring(min_width="0.33"),                        "min_width must be a positive"),
    (bad_ring(layers={}),                               "layers must be a non-empty"),
    (bad_ring(layers={"met1": [68]}),                   "two integers"),
    (bad_ring(kind="ntap"),                             "kind 'ntap'"),
])
def test_bad_rule(tmp_path, change, words):
    data = rules("ring_closed")
    change(data)
    with pytest.raises(RingCheckError, match=words):
        check(draw(tmp_path, "ring_closed", data))


def test_unreadable_gds(tmp_path):
    gds = draw(tmp_path, "ring_closed")
    gds.write_text("not a stream\n")
    with pytest.raises(RingCheckError, match="cannot be read"):
        check(gds)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_command_line(tmp_path, capsys):
    good, bad = draw(tmp_path, "ring_closed"), draw(tmp_path, "ring_gap")
    assert main([str(good)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "ring check: 1 of 1 rings passed in 1 of 1 GDS"
    assert main([str(good), str(bad)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3 and "ring open" in lines[1]
    assert lines[2] == "ring check: 1 of 2 rings passed in 2 of 2 GDS"
    assert main([str(bad), str(good)]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "ring check: 1 of 2 rings passed in 2 of 2 GDS"
    assert main([str(good), str(tmp_path / "absent.gds")]) == 2
    assert capsys.readouterr().out.splitlines()[-1] == ("ring check: 1 of 1 rings passed in 1 of 2 GDS; "
                                                        "1 could not be checked")
    assert main([]) == 2
    assert capsys.readouterr().out == ""

    listing = tmp_path / "rings.list"
    listing.write_text(f"{good}\n{bad}\n")
    assert main(["--list", str(listing)]) == 1
    assert main(["--list", str(tmp_path / "absent.list")]) == 2
    listing.write_text("\n")
    assert main(["--list", str(listing)]) == 2

    run = subprocess.run([sys.executable, "-m", "roadbed.checks.rings", str(good)], capture_output=True, text=True)
    assert run.returncode == 0 and run.stdout.startswith("ring ring_closed.ring1")
