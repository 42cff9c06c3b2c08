# ============================================================================
# test_dacplot.py    Worst-sample pick and data reading of the DNL plot
# ============================================================================

import pytest

from roadbed import RoadbedError
from roadbed.measure import dacplot


def write(path, dnl, inl):
    path.mkdir(parents=True, exist_ok=True)
    rows = ["code iout dnl inl"]
    rows += [f"{code} {code * 2.5e-7:.6e} {d} {i}" for code, (d, i) in enumerate(zip(dnl, inl))]
    (path / "linearity.dat").write_text("\n".join(rows) + "\n")


def runs_of(*pairs):
    return {name: {"dnl": dnl, "inl": inl} for name, dnl, inl in pairs}


# ----------------------------------------------------------------------------
# Worst sample
# ----------------------------------------------------------------------------

def test_score_by_hand():
    # DNL 0.2 of 0.5 is 0.4; INL -0.6 of 1.0 is 0.6; the larger is 0.6
    assert dacplot.score({"dnl": [0, 0.1, -0.2], "inl": [0, -0.6, 0.3]}, 0.5, 1.0) == pytest.approx(0.6)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_in_both_orders(order):
    bad, good = order
    runs = runs_of((bad, [0, 0.3], [0, 0.2]), (good, [0, 0.1], [0, 0.2]))
    assert dacplot.worst(runs, 0.5, 1.0) == bad


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_by_inl_in_both_orders(order):
    bad, good = order
    runs = runs_of((bad, [0, 0.1], [0, -0.9]), (good, [0, 0.2], [0, 0.1]))
    assert dacplot.worst(runs, 0.5, 1.0) == bad


def test_no_sample():
    with pytest.raises(dacplot.PlotError, match="no sample run"):
        dacplot.worst({}, 0.5, 1.0)


def test_carry_sigma_by_hand():
    # Carries at codes 8 and 16 of two runs: 0.1, -0.1, 0.3, -0.3; mean 0,
    # sum of squares 0.2, sigma sqrt(0.2 / 3) = 0.2582
    first = {"dnl": [0.0] * 8 + [0.1] + [0.05] * 7 + [-0.1] + [0.0] * 3}
    second = {"dnl": [0.0] * 8 + [0.3] + [-0.05] * 7 + [-0.3] + [0.0] * 3}
    sigma, count = dacplot.carry_sigma({"a": first, "b": second})
    assert count == 4
    assert sigma == pytest.approx((0.2 / 3) ** 0.5, rel=1e-12)


def test_carry_sigma_needs_two_carries():
    with pytest.raises(dacplot.PlotError, match="1 carry codes"):
        dacplot.carry_sigma({"a": {"dnl": [0.0] * 9}})


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def test_plot_names_the_worst(tmp_path, capsys):
    flat = [0.0] * 16
    write(tmp_path / "tt_vdd_1.08", [0, 0.01, -0.01] + flat, [0, 0.01, 0] + flat)
    write(tmp_path / "tt_vdd_1.08_sample_70001", [0, 0.1, -0.1] + flat, [0, 0.05, 0] + flat)
    write(tmp_path / "tt_vdd_1.08_sample_70002", [0, 0.3, -0.3] + flat, [0, 0.15, 0] + flat)
    output = tmp_path / "plot.png"
    assert dacplot.main([str(tmp_path), str(output)]) == 0
    assert output.stat().st_size > 1000
    assert "over 4 carries" in capsys.readouterr().out
    assert dacplot.plot(tmp_path, output, 0.5, 1.0)[0] == "tt_vdd_1.08_sample_70002"


def test_missing_file(tmp_path, capsys):
    write(tmp_path / "tt", [0, 0.01], [0, 0.01])
    (tmp_path / "tt_sample_1").mkdir()
    assert dacplot.main([str(tmp_path), str(tmp_path / "plot.png")]) == 1
    assert "linearity.dat is missing" in capsys.readouterr().err


def test_no_tt_folder(tmp_path, capsys):
    write(tmp_path / "tt_sample_1", [0, 0.01], [0, 0.01])
    assert dacplot.main([str(tmp_path), str(tmp_path / "plot.png")]) == 1
    assert "0 tt run folders" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    ("code iout dnl\n0 0 0\n", "no column 'inl'"),
    ("iout code dnl inl\n0 0 0 0\n", "not the scale 'code'"),
    ("code iout dnl inl\n0 0 0 0\n1 2.5e-7 x 0\n", "not a number"),
    ("code iout dnl inl\n0 0 0 0\n1 2.5e-7 nan 0\n", "not a finite number"),
    ("code iout dnl inl\n0 0 0 0\n1 2.5e-7 0\n", "3 values under 4 columns"),
    ("code iout dnl inl\n0 0 0 0\n", "fewer than two codes"),
])
def test_garbled(tmp_path, text, message):
    path = tmp_path / "linearity.dat"
    path.write_text(text)
    with pytest.raises(RoadbedError, match=message):
        dacplot.read_linearity(path)
