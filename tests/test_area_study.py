# ============================================================================
# test_area_study.py    dac6 area study: parts add up, unfit units named
# ============================================================================

import importlib.util

import pytest
from conftest import ROOT

spec = importlib.util.spec_from_file_location("dac6_area", ROOT / "studies" / "dac6_area.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)


@pytest.fixture(scope="module")
def found():
    return study.parts(study.block.read_sizes())


def test_parts_add_up_to_the_block(found):
    edge, parts = found
    assert sum(value for _, value in parts) == pytest.approx(study.area(edge), abs=1.0)
    assert all(value > 0 for _, value in parts)


def test_sites_split_64_to_36(found):
    """Unit and dummy sites share one grid, so their areas stand as 64 to 36, not the other way round."""
    _, parts = found
    table = dict(parts)
    units = table["unit sites, 64 of the 10 by 10 grid"]
    dummies = table["dummy sites, 36 of the grid"]
    assert units / dummies == pytest.approx(64 / 36)


def test_array_parts_against_the_placed_array(found):
    """Sites, buses and ring together are the ringed array's box in the block, by hand from its corners."""
    _, parts = found
    cell = study.block.dac6(study.block.read_sizes())
    box = [inst.dbbox() for inst in cell.top.each_inst() if inst.cell.name == "dac6_array"][0]
    assert sum(value for _, value in parts[:4]) == pytest.approx(box.width() * box.height(), abs=1.0)


def test_unit_that_does_not_fit_is_named(capsys, monkeypatch):
    monkeypatch.setattr(study, "ATTEMPTS", ((4, 8), (4, 12)))
    study.main()
    out = capsys.readouterr().out
    assert "4/8: not placed: the segment columns need" in out
    assert "4/12: 146.98 x 172.30 um, 25324 um2" in out
