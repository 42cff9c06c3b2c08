# ============================================================================
# test_sizing_rules.py    Sizing rules at and just past their limits
# ============================================================================

import math
import tomllib
from pathlib import Path

import pytest

from roadbed.sizing import rules
from roadbed.sizing.rules import RuleError

SIZES = Path(__file__).resolve().parent.parent / "blocks" / "sizing.toml"
VDD   = 1.08
STEP  = 1e-9


# ----------------------------------------------------------------------------
# Single-figure limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("rule, limit, past", [
    (rules.sigma_ok,      1.5,  1.5 + STEP),
    (rules.compliance_ok, 1.5,  1.5 + STEP),
    (rules.gm_low_ok,     0.7,  0.7 + STEP),
    (rules.gm_high_ok,    1.3,  1.3 - STEP),
    (rules.supply_ok,     50,   50 + STEP),
    (rules.vcm_shift_ok,  0.02, 0.02 + STEP),
    (rules.vcm_shift_ok,  -0.02, -0.02 - STEP),
])
def test_limit(rule, limit, past):
    assert rule(limit) is True
    assert rule(past) is False


def test_diode_margin():
    at_limit = VDD - 0.35
    assert rules.diode_margin(at_limit, VDD) == 0
    assert rules.margin_ok(rules.diode_margin(at_limit, VDD))
    assert not rules.margin_ok(rules.diode_margin(at_limit + STEP, VDD))


@pytest.mark.parametrize("sign", [1, -1])
def test_saturation_margin(sign):
    vdsat = 0.1
    vds = vdsat + 0.05
    assert rules.margin_ok(rules.saturation_margin(sign * vds, sign * vdsat))
    assert not rules.margin_ok(rules.saturation_margin(sign * (vds - STEP), sign * vdsat))
    assert rules.saturation_margin(sign * 0.4, sign * vdsat) == pytest.approx(0.25)


# Margins that sit exactly on the limit must not turn on the order of the
# subtractions, which once gave -1.4e-17 V at vdsat = 0.12 V.
def test_saturation_margin_rounding():
    assert rules.margin_ok(rules.saturation_margin(0.12 + 0.05, 0.12))


# ----------------------------------------------------------------------------
# Bias
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("level", [0.0, VDD, -0.1, VDD + 0.1])
@pytest.mark.parametrize("node", ["vbp", "vcasc"])
def test_bias_level_outside(node, level):
    levels = {"vbp": 0.44, "vcasc": 0.31, node: level}
    assert not rules.bias_ok(levels["vbp"], levels["vcasc"], 250e-9, VDD)


def test_bias_inside():
    assert rules.bias_ok(0.44, 0.31, 250e-9, VDD)


@pytest.mark.parametrize("lsb, ok", [
    (300e-9,          True),
    (200e-9,          True),
    (300e-9 + 1e-15,  False),
    (200e-9 - 1e-15,  False),
])
def test_bias_lsb(lsb, ok):
    assert rules.bias_ok(0.44, 0.31, lsb, VDD) is ok


# ----------------------------------------------------------------------------
# Unit sizes
# ----------------------------------------------------------------------------

def unit():
    data = tomllib.loads(SIZES.read_text())["dac"]
    return {part: (data[part]["w"], data[part]["l"], data[part]["fingers"]) for part in ("source", "cascode", "switch")}


def test_unit_sizes_chosen():
    assert rules.unit_sizes_ok(unit())


@pytest.mark.parametrize("part", ["source", "cascode", "switch"])
def test_unit_finger_width(part):
    sizes = unit()
    sizes[part] = (0.84,) + sizes[part][1:]
    assert rules.unit_sizes_ok(sizes)
    sizes[part] = (0.83,) + sizes[part][1:]
    assert not rules.unit_sizes_ok(sizes)


def test_unit_switch_length():
    sizes = unit()
    sizes["switch"] = (sizes["switch"][0], 0.5, 1)
    assert not rules.unit_sizes_ok(sizes)


# ----------------------------------------------------------------------------
# Worst corner
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("figures", [{"tt": 1.0, "ff_hot": 2.5}, {"ff_hot": 2.5, "tt": 1.0}])
def test_worst_picks(figures):
    assert rules.worst(figures, "max") == ("ff_hot", 2.5)
    assert rules.worst(figures, "min") == ("tt", 1.0)


def test_worst_tie_keeps_the_first():
    assert rules.worst({"ss": 0.7, "ff": 0.7}, "max") == ("ss", 0.7)
    assert rules.worst({"ff": 0.7, "ss": 0.7}, "min") == ("ff", 0.7)


@pytest.mark.parametrize("figures, sense", [
    ({},                        "max"),
    ({"tt": 1.0, "ss": math.nan}, "max"),
    ({"tt": "1.0"},             "min"),
    ({"tt": True},              "max"),
    ({"tt": 1.0},               "mean"),
])
def test_worst_refusals(figures, sense):
    with pytest.raises(RuleError):
        rules.worst(figures, sense)


@pytest.mark.parametrize("figure", [True, None, math.inf, "0.5"])
def test_value_refusals(figure):
    with pytest.raises(RuleError):
        rules.value(figure)
