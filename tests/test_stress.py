# ============================================================================
# test_stress.py    Stress check on small drawn rows and pairs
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

from roadbed.checks.stress import (GM_ID_RANGE, MIRROR_LIMIT_PCT, PAIR_LIMIT_UV, StressCheckError, card, check,
                            finger_change, lod_shift, main, measure, read_rules)

CASES = Path(__file__).resolve().parent / "cases"
MODELS = "sky130A/libs.tech/combined/continuous/models_fet.spice"


def draw(tmp_path, name, rules=None, extra=()):
    """GDS of a case's rectangle list plus extra lines, with its rule file beside it."""
    gds = rects_gds(CASES / f"{name}.rects", tmp_path / f"{name}.gds", extra)
    text = json.dumps(rules) if rules is not None else (CASES / f"{name}.stress.json").read_text()
    gds.with_suffix(".stress.json").write_text(text)
    return gds


def rules(name):
    return json.loads((CASES / f"{name}.stress.json").read_text())


def group(data):
    return data["groups"][0]


def sets(result):
    return {device: sorted(fingers) for device, fingers in result.fingers.items()}


# ----------------------------------------------------------------------------
# Kit cards and the finger equations
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("model, w, l, name", [
    ("nfet_01v8_lvt", 4, 1,    "nlowvt_model.21"),   # l on the 0.5-1 / 1-2 edge
    ("nfet_01v8_lvt", 3, 1,    "nlowvt_model.29"),   # w and l on edges
    ("nfet_01v8",     2, 2,    "nshort_model.28"),
    ("pfet_01v8_lvt", 1, 4,    "plowvt_model.31"),
    ("nfet_01v8",     7, 0.15, "nshort_model.16"),
])
def test_bin_on_edges(model, w, l, name):
    """Bins as ngspice 45 chose them for these sizes (show of the instance's model)."""
    found = card(model, w, l)
    assert found.name == name
    assert found.defaulted == ()
    assert found.values["tku0"] == 0 and found.values["stk2"] == 0 and found.values["steta0"] == 0


def test_finger_reference_and_sign():
    saref = card("nfet_01v8", 2, 2).values["saref"] / 1e-6
    assert finger_change("nfet_01v8", 2, 2, 0, 0, 25) == 0
    assert finger_change("nfet_01v8", 2, 2, saref, saref, 25) == pytest.approx(0, abs=1e-12)

    # Short diffusion: NMOS current falls, PMOS current rises
    assert finger_change("nfet_01v8_lvt", 4, 1, 0.29, 2.87, 10) < 0
    assert finger_change("pfet_01v8_lvt", 1, 4, 0.29, 2.87, 10) > 0
    factor, dvth = lod_shift("pfet_01v8_lvt", 1, 4, 0.29, 2.87)
    assert factor > 1 and dvth < 0


def test_finger_by_hand():
    # nlowvt_model.21: saref = sbref = 2.74 um, ku0 = -2.7e-8 m, kvth0 = 7.9e-9 Vm, wkvth0 = 3e-7 m
    inverse = 1 / 0.79e-6 + 1 / 3.37e-6
    reference = 2 / 3.24e-6
    mobility = (1 - 2.7e-8 * inverse) / (1 - 2.7e-8 * reference)
    dvth = 7.9e-9 / (1 + 3e-7 / 4e-6) * (inverse - reference)
    assert finger_change("nfet_01v8_lvt", 4, 1, 0.29, 2.87, 10) == pytest.approx(mobility - 1 - 10 * dvth, rel=1e-6)
    assert finger_change("nfet_01v8_lvt", 4, 1, 0.29, 2.87, 10, mobility=False) == pytest.approx(-10 * dvth, rel=1e-6)


# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------

def test_equal_islands_pass(tmp_path):
    [result] = check(draw(tmp_path, "stress_row"))
    assert result.ok, result.message
    assert result.figure == pytest.approx(0, abs=1e-9)
    assert set(map(tuple, sets(result).values())) == {((3.0, 5.5), (5.5, 3.0))}
    assert "stress stress_row.match1 (mirror, nfet_01v8 w=2 l=2, cell stress_row): OK" in result.message


@pytest.mark.parametrize("kind", ["mirror", "array"])
def test_dummy_removed_fails(tmp_path, kind):
    data = rules("stress_dummy")
    group(data)["kind"] = kind
    [result] = check(draw(tmp_path, "stress_dummy", data))
    assert not result.ok and result.kind == kind
    assert sets(result)["d_out2"] == [(3.0, 3.0), (5.5, 0.5)]
    assert sets(result)["d_ref"] == [(3.0, 5.5), (5.5, 3.0)]
    assert result.unit == "%" and result.gm_id == GM_ID_RANGE[1]
    assert result.figure > 10 * MIRROR_LIMIT_PCT
    assert ": FAIL, spread" in result.message


def test_shared_diffusion_mirror_fails(tmp_path):
    [result] = check(draw(tmp_path, "stress_shared"))
    assert not result.ok
    assert sets(result) == {"d_ref": [(5.5, 8.0), (8.0, 5.5)], "d_out1": [(3.0, 10.5), (10.5, 3.0)]}
    assert 0 < result.changes["d_out1"] < result.changes["d_ref"]


def test_shared_diffusion_pair_fails(tmp_path):
    [result] = check(draw(tmp_path, "stress_pair_row"))
    assert not result.ok
    assert sets(result) == {"d_a": [(2.0, 6.5), (6.5, 2.0)], "d_b": [(3.5, 5.0), (5.0, 3.5)]}
    assert result.unit == "uV" and result.figure > 10 * PAIR_LIMIT_UV


def test_pair_islands_pass(tmp_path):
    # Boxes are in the coordinates of the child cell, placed at (100, 50) in the top
    [result] = check(draw(tmp_path, "stress_pair_islands"))
    assert result.ok, result.message
    assert sets(result) == {"d_a": [(2.0, 2.0), (2.0, 2.0)], "d_b": [(2.0, 2.0), (2.0, 2.0)]}
    assert result.figure == pytest.approx(0, abs=1e-9)


def test_turned_gates(tmp_path):
    """Horizontal poly over vertical diffusion gives the same sets and figure."""
    straight = check(draw(tmp_path, "stress_shared"))[0]
    gds = draw(tmp_path, "stress_shared")
    layout = db.Layout()
    layout.read(str(gds))
    layout.transform(db.Trans(db.Trans.R90))
    layout.write(str(gds))
    data = rules("stress_shared")
    for device, boxes in group(data)["devices"].items():
        group(data)["devices"][device] = [[-y1, x0, -y0, x1] for x0, y0, x1, y1 in boxes]
    gds.with_suffix(".stress.json").write_text(json.dumps(data))
    [turned] = check(gds)
    assert turned.fingers == straight.fingers
    assert turned.figure == pytest.approx(straight.figure, rel=1e-12) and not turned.ok


# ----------------------------------------------------------------------------
# Just past each limit
# ----------------------------------------------------------------------------

def worst(kind, model, w, l, device_a, device_b):
    """Spread in % or |offset| in uV from finger_change, worst over the gm/Id range."""
    figures = []
    for gm_id in GM_ID_RANGE:
        a = sum(finger_change(model, w, l, sa, sb, gm_id) for sa, sb in device_a) / len(device_a)
        b = sum(finger_change(model, w, l, sa, sb, gm_id) for sa, sb in device_b) / len(device_b)
        figures.append(abs(a - b) / gm_id * 1e6 if kind == "pair" else abs(a - b) * 100)
    return max(figures)


def first_past(figure, limit):
    """Smallest extension in nm whose figure is past the limit, by bisection."""
    low, high = 0, 1000
    assert figure(low) <= limit < figure(high)
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (low, middle) if figure(middle) > limit else (middle, high)
    return high


@pytest.mark.parametrize("name, kind, model, w, l, sa, island, height, limit", [
    ("stress_limit_mirror", "mirror", "nfet_01v8",     2, 2, 3.0, 9.0, 2.0, MIRROR_LIMIT_PCT),
    ("stress_limit_pair",   "pair",   "nfet_01v8_lvt", 4, 1, 5.0, 12.0, 4.0, PAIR_LIMIT_UV),
])
def test_just_past_limit(tmp_path, name, kind, model, w, l, sa, island, height, limit):
    """Diffusion added at the far end of one island, 1 nm under and at the limit."""
    figure = lambda nm: worst(kind, model, w, l, [(sa, sa)], [(sa + nm / 1000, sa)])
    past = first_past(figure, limit)
    for nm, ok in ((past - 1, True), (past, False)):
        extra = [f"diff {island - nm / 1000:.3f} 0 {island} {height}"]
        [result] = check(draw(tmp_path, name, extra=extra))
        assert result.fingers["d_b"] == [(round(sa + nm / 1000, 3), sa)]
        assert result.figure == pytest.approx(figure(nm), rel=1e-9)
        assert result.ok == ok, result.message


# ----------------------------------------------------------------------------
# Worst in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["stress_dummy", "stress_shared", "stress_pair_row"])
def test_device_order(tmp_path, name):
    forward = check(draw(tmp_path, name))[0]
    data = rules(name)
    group(data)["devices"] = dict(reversed(list(group(data)["devices"].items())))
    [backward] = check(draw(tmp_path, name, data))
    assert list(backward.fingers) == list(reversed(list(forward.fingers)))
    assert (backward.ok, backward.gm_id) == (forward.ok, forward.gm_id)
    assert backward.figure == pytest.approx(forward.figure, rel=1e-12)


# ----------------------------------------------------------------------------
# Checks that cannot run
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("fault, words", [
    ("no_gds",   r"GDS .*stress_row\.gds is missing"),
    ("no_rules", r"rule file .*stress_row\.stress\.json is missing"),
    ("garbled",  r"stress_row\.stress\.json is not JSON"),
])
def test_missing_or_garbled(tmp_path, capsys, fault, words):
    gds = draw(tmp_path, "stress_row")
    if fault == "no_gds":
        gds.unlink()
    elif fault == "no_rules":
        gds.with_suffix(".stress.json").unlink()
    else:
        shutil.copy(CASES / "stress_garbled.stress.json", gds.with_suffix(".stress.json"))
    with pytest.raises(StressCheckError, match=words):
        check(gds)
    assert main([str(gds)]) == 2
    assert re.search(words, capsys.readouterr().err)


def bad_group(**fields):
    def change(data):
        group(data).update(fields)
    return change


def bad_device(boxes):
    def change(data):
        group(data)["devices"]["d_ref"] = boxes
    return change


@pytest.mark.parametrize("change, words", [
    (bad_group(model="nokit"),                               "model 'nokit' is not one of"),
    (lambda data: data.update(format="roadbed ring rules 1"), "format 'roadbed ring rules 1'"),
    (bad_group(cell="stress_absent"),                        "has no cell 'stress_absent'"),
    (bad_device([[3.0, 0.0, 5.0, 2.0], [5.6, 0.0, 7.5, 2.0]]), r"no gate of poly over diff equals box \[5.6"),
    (bad_device([[40.0, 0.0, 42.0, 2.0]]),                   r"no gate .* box \[40.0"),
    (bad_device([]),                                         "device d_ref has no fingers"),
    (bad_device([[3.0, 0.0, 5.0]]),                          "four finite numbers"),
    (bad_device([[3.0, 0.0, 5.0, "2.0"]]),                   "four finite numbers"),
    (bad_device([[5.0, 0.0, 3.0, 2.0]]),                     "empty or inverted"),
    (bad_group(kind="current"),                              "kind 'current'"),
    (bad_group(kind="pair"),                                 "exactly two devices, not 3"),
    (bad_group(devices={"d_ref": [[3.0, 0.0, 5.0, 2.0]]}),   "at least two devices"),
    (bad_group(l=1.0),                                       r"is 2.000 by 2.000 um, not w 2 by l 1"),
    (bad_group(w=0),                                         "w must be a positive"),
    (bad_group(layers={"diff": [65, 20]}),                   "exactly diff and poly"),
    (bad_group(layers={"diff": [65, 44], "poly": [66, 20]}), r"layer diff is \(65, 20\) in tech.py"),
    (lambda data: data.update(groups=[]),                    "has no groups"),
    (lambda data: data.pop("top"),                           "has no field 'top'"),
    (lambda data: group(data).pop("model"),                  "has no field 'model'"),
])
def test_bad_rule(tmp_path, change, words):
    data = rules("stress_row")
    change(data)
    with pytest.raises(StressCheckError, match=words):
        check(draw(tmp_path, "stress_row", data))


def test_duplicate_key(tmp_path):
    gds = draw(tmp_path, "stress_row")
    text = gds.with_suffix(".stress.json").read_text().replace('"d_out2"', '"d_out1"')
    gds.with_suffix(".stress.json").write_text(text)
    with pytest.raises(StressCheckError, match="key 'd_out1' given twice"):
        check(gds)


def test_top_not_in_gds(tmp_path):
    data = rules("stress_row")
    data["top"] = "stress_elsewhere"
    with pytest.raises(StressCheckError, match="top cell 'stress_elsewhere'"):
        check(draw(tmp_path, "stress_row", data))


@pytest.mark.parametrize("kit, words", [
    (None,  r"kit model file .*models_fet\.spice is missing"),
    ("",    "no subcircuit sky130_fd_pr__nfet_01v8"),
    (".subckt sky130_fd_pr__nfet_01v8 d g s b\nMsky130_fd_pr__nfet_01v8 d g s b nshort_model l = {l} w = {w}\n.ends\n",
            r"has no card nshort_model\.N"),
    (".subckt sky130_fd_pr__nfet_01v8 d g s b\nMsky130_fd_pr__nfet_01v8 d g s b nshort_model l = {l} w = {w}\n"
     ".model nshort_model.1 nmos\n+ level = 54 version = 4.5 lmin = 1E-6 lmax = 4E-6 wmin = 1E-6 wmax = 3E-6\n"
     "+ ku0 = {sw_ku0}\n.ends\n",
            "gives ku0 = {sw_ku0}, not a number"),
    (".subckt sky130_fd_pr__nfet_01v8 d g s b\nMsky130_fd_pr__nfet_01v8 d g s b nshort_model l = {l} w = {w}\n"
     ".model nshort_model.1 nmos\n+ level = 54 version = 4.5 lmin = 4E-6 lmax = 8E-6 wmin = 1E-6 wmax = 3E-6\n.ends\n",
            "no card of nshort_model holds w 2 um and l 2 um"),
])
def test_kit_card_missing(tmp_path, monkeypatch, kit, words):
    if kit is not None:
        (tmp_path / MODELS).parent.mkdir(parents=True)
        (tmp_path / MODELS).write_text(kit)
    gds = draw(tmp_path, "stress_row")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(StressCheckError, match=words):
        check(gds)
    assert main([str(gds)]) == 2


def test_no_pdk_root(tmp_path, monkeypatch):
    gds = draw(tmp_path, "stress_row")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(StressCheckError, match="PDK_ROOT is not set"):
        check(gds)


def test_rule_reader_and_measure(tmp_path):
    top, [rule] = read_rules(CASES / "stress_shared.stress.json")
    assert top == "stress_shared" and rule.kind == "mirror" and rule.model == "nfet_01v8"
    gds = draw(tmp_path, "stress_shared")
    assert measure(gds, rule) == {"d_ref": [(5.5, 8.0), (8.0, 5.5)], "d_out1": [(3.0, 10.5), (10.5, 3.0)]}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_command_line(tmp_path, capsys):
    good, bad = draw(tmp_path, "stress_row"), draw(tmp_path, "stress_dummy")
    lone = tmp_path / "lone.gds"
    shutil.copy(good, lone)
    assert main([str(good)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "stress check: 1 of 1 matched groups passed in 1 of 1 GDS"
    assert main([str(good), str(bad)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3 and ": FAIL, spread" in lines[1]
    assert lines[2] == "stress check: 1 of 2 matched groups passed in 2 of 2 GDS"
    assert main([str(bad), str(good)]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "stress check: 1 of 2 matched groups passed in 2 of 2 GDS"
    assert main([str(lone)]) == 2
    assert capsys.readouterr().out.splitlines() == [
        "stress check: 0 of 0 matched groups passed in 0 of 1 GDS; 1 could not be checked"]
    assert main([str(tmp_path / "absent.gds")]) == 2
    assert main([]) == 2
    assert main(["--list"]) == 2
    assert "could not be checked" in capsys.readouterr().out

    listing = tmp_path / "stress.list"
    listing.write_text(f"{good}\n{bad}\n")
    assert main(["--list", str(listing)]) == 1
    assert main(["--list", str(tmp_path / "absent.list")]) == 2
    listing.write_text("\n")
    assert main(["--list", str(listing)]) == 2

    run = subprocess.run([sys.executable, "-m", "roadbed.checks.stress", str(good)], capture_output=True, text=True)
    assert run.returncode == 0 and run.stdout.startswith("stress stress_row.match1 (mirror")
