# ============================================================================
# test_loopstudy.py    Loop study verdicts and its datasheet
# ============================================================================

import copy

import pytest

from roadbed.sizing import loopstudy, loopviews


def row(corner="tt", code=63, error=1.0, settle=0.5, supply=45.0, fast=60.0, slow=70.0, margin=20.0, seed=None):
    return {"corner": corner, "code": code, "seed": seed, "cm_error_mv": error, "offset_mv": 0.0,
            "supply_ua": supply, "loop_ua": 3.2, "trim_ua": 0.5, "worst_device": "stf0s0",
            "worst_margin_mv": margin,
            "fast": {"dc_gain_db": -45.0, "ugf_hz": 16e6, "phase_margin_deg": fast, "peak_db": 25.0},
            "slow": {"dc_gain_db": 44.0, "ugf_hz": 1.2e6, "phase_margin_deg": slow, "peak_db": 44.0},
            "starts": {tag: {"settle_us": settle, "final_mv": error} for tag in
                       ("start_low", "start_high", "start_low_discharged", "start_high_discharged")}}


# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------

def test_all_met():
    assert loopstudy.misses([row(), row(code=0)]) == []


@pytest.mark.parametrize("change, words", [
    ({"error": 20.0}, None),
    ({"error": 20.002}, "cm_error +20.0 mV at tt code 63"),
    ({"error": -20.002}, "cm_error -20.0 mV at tt code 63"),
    ({"settle": 2.0}, None),
    ({"settle": 2.0001}, "cm_start 2.00 us at tt code 63"),
    ({"settle": float("inf")}, "cm_start inf us"),
    ({"supply": 50.0}, None),
    ({"supply": 50.001}, "supply 50.00 uA"),
    ({"fast": 45.0}, None),
    ({"fast": 44.99}, "fast phase margin 45.0 deg"),
    ({"slow": 44.99}, "slow phase margin 45.0 deg"),
    ({"margin": 0.0}, None),
    ({"margin": -0.1}, "device margin -0.1 mV (stf0s0)"),
])
def test_just_past_each_limit(change, words):
    found = loopstudy.misses([row(code=0), row(**change)])
    if words is None:
        assert found == []
    else:
        assert len(found) == 1 and words in found[0], found


@pytest.mark.parametrize("order", [1, -1])
def test_worst_named_in_both_orders(order):
    rows = [row(corner="ss", error=25.0), row(corner="ff_hot", error=-31.0), row(corner="tt", error=21.0)][::order]
    found = loopstudy.misses(rows)
    assert found == ["cm_error -31.0 mV at ff_hot code 63"]
    rows = [row(corner="ss", fast=40.0), row(corner="ff_hot", fast=38.0)][::order]
    assert loopstudy.misses(rows) == ["fast phase margin 38.0 deg at ff_hot code 63"]


def test_garbled_rows_fail():
    with pytest.raises(loopstudy.cmloop.LoopError):
        loopstudy.misses([row(error=float("nan"))])
    with pytest.raises(loopstudy.cmloop.LoopError):
        loopstudy.misses([])


def test_chosen_is_the_last_that_meets():
    attempts = [{"name": "a", "candidate": "e14p", "misses": []},
                {"name": "b", "candidate": "e14p", "misses": ["cm_error"]},
                {"name": "c", "candidate": "e14p", "misses": []},
                {"name": "d", "candidate": "f61r6", "misses": ["supply"]}]
    assert loopstudy.chosen(attempts) == {"e14p": "c"}


# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------

def result():
    points = [row(corner, code) for corner in ("tt", "ff_hot") for code in (0, 63)]
    attempt = {"name": "chosen", "candidate": "e14p", "split": "damping", "changes": {},
               "change": "as the probe", "points": points, "misses": []}
    missed = dict(copy.deepcopy(attempt), name="first", misses=["cm_error +25.0 mV at tt code 63"])
    samples = [row(corner, code, error=float(seed % 7), supply=44 + seed / 40, seed=seed)
               for corner in ("tt", "ff_hot") for code in (0, 63) for seed in range(1, 5)]
    step = {"corner": "tt", "code": 63, "alone": points[0]["fast"], "hand_gain_db": 14.3, "peak_mv": 5.1, "recovery_us": 0.2,
            "overshoot_pct": 16.3, "two_pole_overshoot_pct": 9.6, "follow": 0.846, "two_pole_follow": 0.838}
    return {"run": {"commit": "abc1234", "ngspice": "ngspice-45"}, "corners": {"tt": 0, "ff_hot": 0},
            "attempts": [missed, attempt], "chosen": {"e14p": "chosen"}, "steps": {"e14p": [step] * 4},
            "samples": {"e14p": samples},
            "hd3": {"e14p": {"corner": "tt", "code": 14, "hd3_dbc": -47.8, "hd2_dbc": -150.0, "gm_ratio": 1.03}}}


def test_datasheet_names_the_run():
    text = loopviews.datasheet(result())
    assert "commit abc1234 with ngspice-45" in text
    assert "cm_error +25.0 mV at tt code 63" in text
    assert "Candidate f61r6: no attempt of this study meets every row; none was run." in text
    assert "* - tt code 14\n     - -47.8\n     - -150.0\n     - 1.030" in text


def test_datasheet_tables_are_whole():
    """Every list-table row has as many cells as its header."""
    text = loopviews.datasheet(result())
    for block in text.split(".. list-table::")[1:]:
        rows = [chunk for chunk in block.split("   * - ")[1:]]
        cells = [1 + chunk.split("\n\n")[0].count("\n     - ") for chunk in rows]
        assert len(set(cells)) == 1, cells


def test_datasheet_counts_the_samples():
    text = loopviews.datasheet(result())
    block = text[text.index("Mismatch, e14p"):]
    assert "* - tt code 63\n     - 4\n     - 4\n     - +4.0" in block
    assert "(seeds 1 to 4)" in block


def test_datasheet_without_a_chosen_loop():
    found = result()
    found["chosen"] = {}
    assert "No attempt meets every row, so no loop is chosen." in loopviews.datasheet(found)


def test_finals_fall_back_to_the_last_attempt():
    attempts = [{"name": "a", "candidate": "e14p", "misses": []},
                {"name": "b", "candidate": "e14p", "misses": ["cm_error"]},
                {"name": "c", "candidate": "f61r6", "misses": ["supply"]},
                {"name": "d", "candidate": "f61r6", "misses": ["device margin"]}]
    assert loopstudy.finals(attempts) == {"e14p": "a", "f61r6": "d"}


def test_datasheet_of_a_scaled_loop_not_chosen():
    found = result()
    doublet = dict(copy.deepcopy(found["attempts"][1]), name="doublet_damping", candidate="f61r6",
                   changes={"kind": "scaled"}, misses=["device margin -9.5 mV (kaf0) at ss_cold code 63"])
    found["attempts"].append(doublet)
    found["final"] = {"e14p": "chosen", "f61r6": "doublet_damping"}
    text = loopviews.datasheet(found)
    assert "Last loop of f61r6, not chosen" in text
    assert "Attempt doublet_damping misses: device margin -9.5 mV (kaf0) at ss_cold code 63." in text
    assert "* - steer_tail\n     - 0.3 of a tail" in text
    assert "Chosen loop of e14p" in text


def test_path_without_a_crossing_is_a_miss():
    broken = row(corner="tt", code=0)
    broken["fast"] = {"error": "|T| never falls through unity between 100 and 1e+10 Hz"}
    found = loopstudy.misses([row(), broken])
    assert found == ["fast path at tt code 0: |T| never falls through unity between 100 and 1e+10 Hz"]
    text_result = result()
    text_result["attempts"][1]["points"][0]["fast"] = broken["fast"]
    text_result["samples"]["e14p"][0]["slow"] = {"error": "no crossing"}
    text = loopviews.datasheet(text_result)
    assert "no crossing" in text and "(1 without a crossing)" in text


def test_broken_measurement_is_recorded():
    def broken():
        raise loopstudy.SpiceError("ngspice ended with 1")
    assert loopstudy.recorded(broken) == {"error": "ngspice ended with 1"}
    found = result()
    found["steps"]["e14p"][0] = {"error": "ngspice ended with 1"}
    found["hd3"]["e14p"] = {"error": "no fundamental"}
    text = loopviews.datasheet(found)
    assert "not measured: ngspice ended with 1" in text
    assert "The hd3 run gave no figure: no fundamental" in text


def test_failed_sample_is_counted():
    found = result()
    found["samples"]["e14p"][0] = {"corner": "tt", "code": 0, "seed": 1, "error": "ngspice ended with 1"}
    text = loopviews.datasheet(found)
    assert "* - tt code 0\n     - 4, 1 failed\n     - 3" in text


def test_point_without_figures_is_a_miss():
    failed = {"corner": "ss", "code": 0, "seed": None, "error": "ngspice ended with 1"}
    assert loopstudy.misses([row(), failed]) == ["no figures at ss code 0: ngspice ended with 1"]
    assert loopstudy.misses([failed]) == ["no figures at ss code 0: ngspice ended with 1"]


def test_bar_in_a_cell_is_escaped():
    found = result()
    found["attempts"][0]["misses"] = ["fast path at tt code 0: |T| never falls through unity"]
    assert "\\|T\\| never falls through unity" in loopviews.datasheet(found)


def test_views_need_results(tmp_path, capsys):
    assert loopstudy.main(["--views", str(tmp_path)]) == 1
    assert "results.json is missing" in capsys.readouterr().err
