# ============================================================================
# test_sizing_study.py    Study arithmetic, parsers, views and decks
# ============================================================================

import math
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from roadbed import tech
from roadbed.sizing import dac, spice, study, tables, views
from roadbed.sizing import slice as slice_deck
from roadbed.sizing.spice import SpiceError

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases"
SIZES  = ROOT / "blocks" / "sizing.toml"
UNIT   = CASES / "sizing_unit_tt.out"
CURVE  = CASES / "sizing_unit_tt.curve"
MC     = CASES / "sizing_unit_mc.out"
RERUN  = "rerun tests/cases/sizing_fixtures.py"

DAC_PARTS = ("source", "cascode", "switch", "reference", "vcasc_diode")


def chosen_sizes():
    """blocks/sizing.toml in the study's form, {part: (w, l, fingers)}."""
    data = tomllib.loads(SIZES.read_text())
    size = lambda block: (block["w"], block["l"], block["fingers"])
    sizes = {"dac": {part: size(data["dac"][part]) for part in DAC_PARTS}, "base_units": data["slice"]["base_units"]}
    sizes.update({part: size(block) for part, block in data["slice"].items() if isinstance(block, dict)})
    return sizes


def result_rows(path):
    return [line.split()[1:] for line in Path(path).read_text().splitlines() if line.startswith("RESULT")]


# ----------------------------------------------------------------------------
# Target transconductance
# ----------------------------------------------------------------------------

GMC_HAND = 25.1327e-6         # 2 pF x 2 pi x 2 MHz


def gmc_matches(found):
    return abs(found / GMC_HAND - 1) < 1e-4 / 25.1327


def test_gmc():
    assert abs(slice_deck.gmc() - GMC_HAND) < 1e-10
    assert gmc_matches(slice_deck.gmc())
    for wrong in (2, 0.5, 1 / (2 * math.pi)):
        assert not gmc_matches(wrong * slice_deck.gmc())


# ----------------------------------------------------------------------------
# ngspice output and kit
# ----------------------------------------------------------------------------

NAMES = ("vbp", "vcasc", "unit")


def test_figures():
    rows = spice.figures("Note: run\nRESULT 0.44 0.31 -2.5E-07\nRESULT 0.45\t0.32 2.4e-07\n", NAMES)
    assert rows == [{"vbp": 0.44, "vcasc": 0.31, "unit": -2.5e-7}, {"vbp": 0.45, "vcasc": 0.32, "unit": 2.4e-7}]


@pytest.mark.parametrize("stdout, message", [
    ("ngspice-45 done\n",          "no RESULT line"),
    ("RESULT 0.44 0.31\n",          "2 fields, expected 3"),
    ("RESULT 0.44 nan 2.5e-07\n",   "vcasc is not finite"),
    ("RESULT 0.44 0.31 inf\n",      "unit is not finite"),
    ("RESULT abc 0.31 2.5e-07\n",   "vbp is not a number"),
])
def test_figures_refusals(stdout, message):
    with pytest.raises(SpiceError, match=message):
        spice.figures(stdout, NAMES)
    with pytest.raises(SpiceError, match=message):
        spice.figure_row(stdout, NAMES)


def test_figures_by_tag():
    stdout = "RESULT 0.44 0.31 2.5e-07\nGMAC 3.1e-05\n"
    assert spice.figure_row(stdout, ("gm_ac",), tag="GMAC") == {"gm_ac": 3.1e-5}
    with pytest.raises(SpiceError, match="no REPLICA line"):
        spice.figure_row(stdout, ("vcm_less", "vcm_more"), tag="REPLICA")


def test_figure_row_two_lines():
    assert spice.figure_row("RESULT 0.44 0.31 2.5e-07\n", NAMES)["unit"] == 2.5e-7
    with pytest.raises(SpiceError, match="2 RESULT lines"):
        spice.figure_row("RESULT 0.44 0.31 2.5e-07\nRESULT 0.44 0.31 2.5e-07\n", NAMES)


def test_library():
    line = spice.library("ss", mismatch=True)
    assert line.startswith(".lib ") and line.endswith(f"{spice.LIBRARY} ss_mm")
    with pytest.raises(SpiceError, match="nokit"):
        spice.library("nokit")


def test_library_without_kit(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SpiceError, match="PDK_ROOT"):
        spice.library("tt")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SpiceError, match="is missing"):
        spice.library("tt")


def fake_ngspice(folder, says):
    """A stand-in ngspice on PATH whose -v prints the given text."""
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\nprintf '%s\\n' '{says}'\n")
    script.chmod(0o755)
    return folder


def test_version(monkeypatch, tmp_path):
    assert re.fullmatch(r"ngspice-\d+", spice.version())
    monkeypatch.setenv("PATH", str(fake_ngspice(tmp_path / "good", "** ngspice-45 : Circuit level simulation program")))
    assert spice.version() == "ngspice-45"
    monkeypatch.setenv("PATH", str(fake_ngspice(tmp_path / "garbled", "Circuit level simulation program")))
    with pytest.raises(SpiceError, match="no version"):
        spice.version()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(SpiceError, match="cannot be started"):
        spice.version()


def test_commit(monkeypatch, tmp_path):
    monkeypatch.setattr(study, "ROOT", tmp_path)
    assert study.commit() == "unknown (not a git checkout)"

    def git(*args):
        return subprocess.run(["git", "-C", str(tmp_path), *args], check=True, capture_output=True, text=True)

    git("init", "-q")
    (tmp_path / "deck.sp").write_text("first\n")
    git("add", "deck.sp")
    git("-c", "user.name=roadbed", "-c", "user.email=roadbed@localhost", "commit", "-q", "-m", "first")
    head = git("rev-parse", "--short=7", "HEAD").stdout.strip()
    assert study.commit() == head
    (tmp_path / "deck.sp").write_text("second\n")
    assert study.commit() == f"{head} with uncommitted changes"


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def test_corners():
    top = tomllib.loads((ROOT / study.CONFIG).read_text())
    limits = tomllib.loads((ROOT / top["include"]).read_text())
    configured = {c["name"]: (c["process"], c["temp"], c["vdd"]) for c in limits["corner"] + top["corner"]}
    found = study.corners()
    assert list(found) == ["tt", "ss", "ff", "ss_cold", "ff_hot"]
    assert found == configured


def test_corners_missing(tmp_path):
    with pytest.raises(SpiceError, match="missing"):
        study.corners(tmp_path / "none.toml")


@pytest.mark.parametrize("text, message", [
    ('[[corner]\nname = "tt"\n',                                              "garbled"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27.5\nvdd = 1.08\n',   "not a whole number"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = true\nvdd = 1.08\n',   "not a whole number"),
])
def test_corners_garbled(tmp_path, text, message):
    path = tmp_path / "bad.toml"
    path.write_text(text)
    with pytest.raises(SpiceError, match=message):
        study.corners(path.resolve())


def test_corners_include_loop(tmp_path):
    path = tmp_path / "loop.toml"
    path.write_text(f'include = "{path.resolve()}"\n')
    with pytest.raises(SpiceError, match="includes itself"):
        study.corners(path.resolve())


def test_corner_without_process(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text('[[corner]]\nname = "tt"\ntemp = 27\nvdd  = 1.08\n')
    with pytest.raises(SpiceError, match="incomplete"):
        study.corners(path.resolve())


# ----------------------------------------------------------------------------
# Mismatch and compliance curve
# ----------------------------------------------------------------------------

def test_sigma_pct():
    # Units 1 are 100, 102 and 98 nA (signs dropped), units 2 are 101, 100
    # and 99 nA. Differences -1, 2, -1 have mean 0 and variance 6 / 2 = 3,
    # so sigma_u = sqrt(3) / sqrt(2) / 100 = 1.2247 %. Units 1 deviate by 0,
    # 2, -2 from their mean of 100, variance 8 / 2 = 4, so one unit 2 %.
    sigma_u, sigma_one = study.sigma_pct(np.array([-100, -102, -98]) * 1e-9, np.array([101, 100, 99]) * 1e-9)
    assert sigma_u == pytest.approx(100 * math.sqrt(1.5) / 100, rel=1e-9)
    assert sigma_one == pytest.approx(2.0, rel=1e-9)


@pytest.mark.parametrize("first, second", [([1.0, 1.1, 0.9], [1.0, 1.1]), ([1.0], [1.0])])
def test_sigma_pct_refusals(first, second):
    with pytest.raises(SpiceError, match="cannot give a sigma"):
        study.sigma_pct(first, second)


def test_read_curve():
    iout, unit = study.read_curve(CURVE)
    assert len(iout) == len(unit) == 49
    assert iout[0] == pytest.approx(0.3) and iout[-1] == pytest.approx(0.78)
    assert (unit > 0).all()


@pytest.mark.parametrize("text, message", [
    (None,                                      "missing"),
    ("0.3 2.4e-07\n0.31 2.4x-07\n0.32 2.4e-07\n", "garbled"),
    ("0.3\n0.31\n0.32\n",                       "shape"),
])
def test_read_curve_refusals(tmp_path, text, message):
    path = tmp_path / "curve.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SpiceError, match=message):
        study.read_curve(path)


# ----------------------------------------------------------------------------
# Pair and mirror ratios
# ----------------------------------------------------------------------------

def test_tail_for():
    def gm_of(tail):
        return 5e-3 * tail
    assert study.tail_for(gm_of, 5e-3 * 3e-6) == pytest.approx(3e-6, rel=1e-6)
    assert study.tail_for(gm_of, 5e-3 * 0.1e-6) is None
    assert study.tail_for(gm_of, 5e-3 * 50e-6) is None


def test_ratios():
    # Two fingers a side give a code-0 tail of 4 x units / diode x 250 nA.
    # Under 2.2 uA the largest is 2.0 uA, first reached at 2 units on one
    # diode finger. The DAC diode is floor(4 x 63 x 0.25 / (6.8 - 2.0)) =
    # floor(13.125) = 13 fingers, so the code-63 tail is 2 + 4/13 x 15.75 uA.
    found = study.ratios(2, 2.2e-6, 6.8e-6)
    assert set(found) == {"base_units", "base_diode", "dac_diode", "tail_low", "tail_high"}
    assert (found["base_units"], found["base_diode"], found["dac_diode"]) == (2, 1, 13)
    assert found["tail_low"] == pytest.approx(2.0e-6, rel=1e-12)
    assert found["tail_high"] == pytest.approx((2 + 4 / 13 * 15.75) * 1e-6, rel=1e-12)
    assert found["tail_high"] >= 6.8e-6


def test_ratios_nothing_fits():
    assert study.ratios(2, 0.1e-6, 6.8e-6) is None
    assert study.ratios(2, 2.2e-6, 1e-3) is None


def test_ratios_high_target_at_a_low_tail():
    # 2.0 uA is a reachable code-0 tail, so a code-63 target of 2.0 uA would
    # ask for no DAC current at all; the next lower code-0 tail serves.
    found = study.ratios(2, 2.2e-6, 2.0e-6)
    assert found["tail_low"] < 2.0e-6 <= found["tail_high"]


def candidate(size, tail_high):
    return {"input": size, "ratios": {"tail_high": tail_high}}


@pytest.mark.parametrize("reverse", [False, True])
def test_pick_pair(reverse):
    found = [candidate((8, 0.5, 2), 7.2e-6), candidate((2, 1, 1), 6.9e-6), {"input": (4, 1, 1), "ratios": None}]
    if reverse:
        found.reverse()
    assert study.pick_pair(found)["input"] == (2, 1, 1)


def test_pick_pair_none():
    with pytest.raises(SpiceError, match="no input candidate"):
        study.pick_pair([{"input": (8, 0.5, 2), "ratios": None}, {"input": (4, 1, 1), "ratios": {}}])


def test_pair_gm(monkeypatch):
    calls = []

    def operating_point(table, l, current, vds, vsb=0.0, w=None):
        calls.append((table, l, current, vds, vsb))
        return {"gm": 12e-6}

    monkeypatch.setattr(tables, "operating_point", operating_point)
    assert study.pair_gm("table", (8, 0.5, 2), 6e-6, 0.3) == pytest.approx(2 * 12e-6 / 2)
    assert calls == [("table", 0.5, pytest.approx(6e-6 / 4), study.PAIR_VDS, 0.3)]


# ----------------------------------------------------------------------------
# Unit study on canned output
# ----------------------------------------------------------------------------

def fixture_source():
    """(w, l) of the source that the unit fixtures were made for, which must be the chosen one."""
    chosen = tomllib.loads(SIZES.read_text())["dac"]["source"]
    for path in (UNIT, CURVE, MC):
        head = path.read_text().splitlines()[0]
        found = re.search(r"source (\S+) w=([\d.]+) l=([\d.]+)", head)
        assert "sizing_fixtures.py" in head and found, f"{path.name} has no fixture stamp; {RERUN}"
        model, w, l = found.group(1), float(found.group(2)), float(found.group(3))
        if (model, w, l) != (chosen["model"], chosen["w"], chosen["l"]):
            pytest.fail(f"{path.name} holds source {model} {w:g}/{l:g}, blocks/sizing.toml has "
                        f"{chosen['model']} {chosen['w']:g}/{chosen['l']:g}; {RERUN}")
    return w, l


@pytest.fixture
def unit_study(monkeypatch, tmp_path):
    """study.unit_study of the chosen source at tt, its ngspice runs replaced by the fixtures."""
    w, l = fixture_source()
    tag = f"unit_{w:g}x{l:g}"
    monkeypatch.setattr(study, "SOURCE_CANDIDATES", ((w, l),))
    corner_set = {"tt": study.corners()["tt"]}
    decks = {}

    def run(change=None, curve=True):
        def run_all(asked, root, workers=None):
            decks.update(asked)
            outputs = {f"{tag}_tt": UNIT.read_text(), f"{tag}_mc": MC.read_text()}
            assert sorted(asked) == sorted(outputs)
            if change:
                change(outputs, tag)
            if curve:
                (Path(root) / f"{tag}_tt").mkdir(parents=True)
                shutil.copyfile(CURVE, Path(root) / f"{tag}_tt" / "curve.txt")
            return outputs

        monkeypatch.setattr(spice, "run_all", run_all)
        return study.unit_study(tmp_path / "unit", corner_set), decks

    return run


def test_unit_study(unit_study):
    attempts, decks = unit_study()
    assert len(attempts) == 1
    attempt = attempts[0]
    assert attempt["source"] == fixture_source()
    assert ".option seed=7" in decks[f"unit_{attempt['source'][0]:g}x{attempt['source'][1]:g}_mc"].splitlines()

    # compliance at tt, read back from the fixture alone
    expected = dict(zip(dac.COMPLIANCE_FIGURES, map(float, result_rows(UNIT)[0])))
    row = attempt["compliance"]["tt"]
    for name, value in expected.items():
        assert row[name] == value, name
    curve = np.loadtxt(CURVE)
    assert np.array_equal(row["curve"][0], curve[:, 0]) and np.array_equal(row["curve"][1], curve[:, 1])
    assert (attempt["worst_corner"], attempt["worst"]) == ("tt", expected["dev_pct"])

    # mismatch
    samples = np.abs(np.array(result_rows(MC), dtype=float))
    assert len(samples) == study.MC_SAMPLES
    first, second = samples[:, 2], samples[:, 3]
    assert attempt["sigma_u"] == pytest.approx(100 * np.std(first - second, ddof=1) / math.sqrt(2) / first.mean())
    assert attempt["sigma_one"] == pytest.approx(100 * np.std(first, ddof=1) / first.mean())
    assert attempt["samples_sane"] is True
    assert attempt["misses"] == []


def drop_last_sample(outputs, tag):
    lines = outputs[f"{tag}_mc"].splitlines(keepends=True)
    last = max(index for index, line in enumerate(lines) if line.startswith("RESULT"))
    outputs[f"{tag}_mc"] = "".join(lines[:last] + lines[last + 1:])


def wrong_points(outputs, tag):
    text = outputs[f"{tag}_tt"]
    line = next(line for line in text.splitlines() if line.startswith("RESULT"))
    fields = line.split()
    fields[1 + dac.COMPLIANCE_FIGURES.index("points")] = "48"
    outputs[f"{tag}_tt"] = text.replace(line, " ".join(fields))


@pytest.mark.parametrize("change, curve, message", [
    (drop_last_sample, True,  "39 samples, expected 40"),
    (wrong_points,     True,  "48 points, expected 49"),
    (None,             False, "compliance curve .* is missing"),
])
def test_unit_study_faults(unit_study, change, curve, message):
    with pytest.raises(SpiceError, match=message):
        unit_study(change, curve)


# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

def test_sizes_toml_round_trip():
    text = views.sizes_toml({"sizes": chosen_sizes()})
    assert tomllib.loads(text) == tomllib.loads(SIZES.read_text())


def synthetic_result():
    """Two corners with every figure inside its limit."""
    corners = {"tt": ("tt", 27, 1.08), "ss": ("ss", 85, 1.08)}

    def point(gm_ratio):
        return {"gm_ratio": gm_ratio, "margin_tail_dac": 0.10, "margin_tail_base": 0.12, "margin_load": 0.10,
                "margin_diode": 0.05, "supply": 30e-6, "sane": True, "vcm_shift": 0.005}

    return {"corners": corners,
            "chosen": {"sigma_u": 1.2, "compliance": {name: {"dev_pct": 0.8} for name in corners}},
            "points": {name: {0: point(0.6), 63: point(1.4)} for name in corners},
            "bias": {name: {"lsb": 250e-9, "sane": True, "ramp_same": True} for name in corners}}


def place(result, path, value):
    *keys, last = path
    for key in keys:
        result = result[key]
    result[last] = value


def test_summary_all_met():
    result = synthetic_result()
    assert all(row[-1] == "yes" for row in views.summary(result))
    assert views.missed(result) == []


@pytest.mark.parametrize("path, value, figure, corner", [
    (("chosen", "sigma_u"),                         1.5 + 1e-9,          "sigma_u (%)",            "tt"),
    (("chosen", "compliance", "ss", "dev_pct"),     1.5 + 1e-9,          "unit compliance (%)",    "ss"),
    (("points", "ss", 0, "gm_ratio"),               0.7 + 1e-9,          "Gm / gmc at code 0",     "ss"),
    (("points", "tt", 63, "gm_ratio"),              1.3 - 1e-9,          "Gm / gmc at code 63",    "tt"),
    (("points", "ss", 63, "margin_tail_base"),      -1e-9,               "tail margin (V)",        "ss code 63"),
    (("points", "tt", 0, "margin_load"),            -1e-9,               "load margin (V)",        "tt code 0"),
    (("points", "ss", 63, "margin_diode"),          -1e-9,               "DAC diode margin (V)",   "ss code 63"),
    (("points", "tt", 63, "supply"),                50e-6 * (1 + 1e-9),  "supply at code 63 (uA)", "tt"),
    (("points", "ss", 0, "vcm_shift"),              0.02 + 1e-9,         "vcm shift for 5 % of replica current (mV)",
     "ss code 0"),
    (("bias", "ss", "lsb"),                         300e-9 * (1 + 1e-9), "LSB (nA)",               "ss"),
])
def test_missed(path, value, figure, corner):
    result = synthetic_result()
    place(result, path, value)
    assert [(row[0], row[2]) for row in views.missed(result)] == [(figure, corner)]


@pytest.mark.parametrize("path, row", [
    (("bias", "tt", "ramp_same"),    ("bias", "tt")),
    (("bias", "ss", "sane"),         ("bias", "ss")),
    (("points", "ss", 0, "sane"),    ("slice bias", "ss code 0")),
])
def test_missed_bias(path, row):
    result = synthetic_result()
    place(result, path, False)
    assert [(found[0], found[2]) for found in views.missed(result)] == [("bias without false solution", ""), row]


# The LSB row picks the corner furthest from 250 nA, above or below.
def test_summary_lsb_below():
    result = synthetic_result()
    place(result, ("bias", "ss", "lsb"), 190e-9)
    row = next(row for row in views.summary(result) if row[0] == "LSB (nA)")
    assert (row[2], row[-1]) == ("ss", "no")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def decks():
    sizes = chosen_sizes()
    process, temp, vdd = study.corners()["tt"]
    found = {"compliance": dac.compliance_deck(sizes["dac"], process, temp, vdd),
             "mismatch": dac.mismatch_deck(sizes["dac"], study.MC_SAMPLES, study.MC_SEED),
             "ramp": dac.ramp_deck(sizes["dac"], process, temp, vdd)}
    for code in slice_deck.CODES:
        found[f"slice_{code}"] = slice_deck.deck(sizes, process, temp, vdd, code)
    return found


def test_decks_without_start_aids(decks):
    for name, deck in decks.items():
        text = deck.lower()
        assert "nodeset" not in text and "noopiter" not in text and " m=" not in text, name
        kit = [line for line in text.splitlines() if line.startswith("x") and tech.PREFIX in line]
        assert kit, name
        for line in kit:
            assert re.search(r"\sw=[\d.]+(\s|$)", line) and re.search(r"\sl=[\d.]+(\s|$)", line), line


def test_mismatch_deck(decks):
    lines = decks["mismatch"].splitlines()
    assert ".option seed=7" in lines
    assert lines[1].endswith(" tt_mm")
    stacks = {found.groups() for found in map(re.compile(r"^xk(\d+)u([12])[scw]f\d+ ").match, lines) if found}
    assert stacks == {(str(sample), side) for sample in range(40) for side in "12"}
    assert sum(line.startswith("echo RESULT") for line in lines) == 40


@pytest.mark.parametrize("code, to_iout, to_dump", [(0, "vdd", "0"), (63, "0", "vdd")])
def test_slice_switches(decks, code, to_iout, to_dump):
    pattern = re.compile(r"^xu(\d+)([wd])f\d+ (\S+) (\S+) \S+ \S+ ")
    gates = {}
    for found in map(pattern.match, decks[f"slice_{code}"].splitlines()):
        if found:
            unit, kind, drain, gate = found.groups()
            gates.setdefault(int(unit), {})[kind] = (drain, gate)
    assert sorted(gates) == list(range(63))
    for unit, switches in gates.items():
        assert switches == {"w": ("iout", to_iout), "d": ("0", to_dump)}, unit


# ----------------------------------------------------------------------------
# Slice operating points from canned output
# ----------------------------------------------------------------------------

def slice_output(branches, vdd_current):
    """One slice run's lines; the five branch currents and the vdd source's current as given."""
    figures = dict(vbp=0.44, vcasc=0.31, lsb=247e-9, iout=0.6, tail=0.28, vcm=0.79, vcmfb=0.4, outa=0.79,
                   outb=0.79, gm=77e-6, id_input=3.2e-6, vdsat_tail_dac=0.08, vdsat_tail_base=0.08,
                   vdsat_load=0.1, vdsat_input=0.06, replica_drop=0.28)
    values = [figures[name] for name in slice_deck.FIGURES[:16]] + [-current for current in branches] + [-vdd_current]
    return ("RESULT " + " ".join(f"{value:.6g}" for value in values) + "\n"
            "GMAC 3.85e-05\nREPLICA 0.786 0.794\n")


@pytest.mark.parametrize("vdd_current, fails", [(28.0e-6, False), (28.0e-6 * (1 + 2e-4), True)])
def test_slice_points_branch_sum(monkeypatch, tmp_path, vdd_current, fails):
    branches = (2.2e-6, 15.5e-6, 0.5e-6, 6.5e-6, 3.3e-6)
    corner_set = {"tt": ("tt", 27, 1.08)}
    canned = lambda decks, root, workers=None: {name: slice_output(branches, vdd_current) for name in decks}
    monkeypatch.setattr(spice, "run_all", canned)
    if fails:
        with pytest.raises(SpiceError, match="branch currents add to"):
            study.slice_points(tmp_path, corner_set, chosen_sizes())
        return
    point = study.slice_points(tmp_path, corner_set, chosen_sizes())["tt"][63]
    # Gm is the ac current for 1 V of differential input over gmc; the
    # supply is the vdd source's 28 uA plus two CMFB tails of 25 % of 6.4 uA.
    assert point["gm_ratio"] == pytest.approx(3.85e-5 / 25.1327e-6, rel=1e-4)
    assert point["gm_half_ratio"] == pytest.approx(77e-6 / 2 / 25.1327e-6, rel=1e-4)
    assert point["supply"] == pytest.approx(28.0e-6 + 2 * 0.25 * 6.4e-6, rel=1e-9)
    assert point["vcm_shift"] == pytest.approx(0.004, abs=1e-9)
    assert point["margin_tail_dac"] == pytest.approx(0.28 - 0.08 - 0.05, abs=1e-12)
    assert point["margin_load"] == pytest.approx(1.08 - 0.79 - 0.1 - 0.05, abs=1e-12)
