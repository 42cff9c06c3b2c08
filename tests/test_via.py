# ============================================================================
# test_via.py    Via stack cuts, refused sizes and placement
# ============================================================================

import pytest

from roadbed import Cell, RoadbedError, place_stack, tech, via_stack

# Cuts of a 1.0 by 1.0 um li to met4 stack, per side squared.
# margin = largest enclosure of the cut by either layer, ends included.
# mcon: margin 0.06,  (1.0 - 0.12 + 0.19) / (0.17 + 0.19) = 2.97 -> 2, so 4
# via:  margin 0.085, (1.0 - 0.17 + 0.17) / (0.15 + 0.17) = 3.125 -> 3, so 9
# via2: margin 0.085, (1.0 - 0.17 + 0.20) / (0.20 + 0.20) = 2.575 -> 2, so 4
# via3: margin 0.09,  (1.0 - 0.18 + 0.20) / (0.20 + 0.20) = 2.55 -> 2, so 4
HAND_COUNT = {"mcon": 4, "via": 9, "via2": 4, "via3": 4}


def test_cut_counts(read_back):
    drawn = read_back(via_stack("li", "met4", 1.0, 1.0))
    for cut, count in HAND_COUNT.items():
        cuts = list(drawn.region(cut).each())
        assert len(cuts) == count, cut
        size = tech.nm(tech.CUT_SIZE[cut])
        assert all((shape.bbox().width(), shape.bbox().height()) == (size, size) for shape in cuts), cut


def test_too_small_for_via2():
    # 0.35 um holds an mcon (0.29) and a via (0.32) but not a via2 (0.37)
    with pytest.raises(RoadbedError, match=r"0\.35.*via2"):
        via_stack("li", "met4", 0.35, 1.0)


def test_bottom_above_top():
    with pytest.raises(RoadbedError, match="met3"):
        via_stack("met3", "met1", 1.0, 1.0)


def test_unknown_layer():
    with pytest.raises(RoadbedError, match="nokit"):
        via_stack("li", "nokit", 1.0, 1.0)


@pytest.mark.parametrize("x, y", [(0, 0), (2.35, -1.2)])
def test_place_stack_at_the_pads(x, y, read_back):
    parent = Cell("holder")
    place_stack(parent, via_stack("met2", "met4", 0.8, 0.6, name="stack"), x, y)
    drawn = read_back(parent)
    for metal in ("met2", "met3", "met4"):
        pad = drawn.region(metal).bbox()
        assert (pad.left, pad.bottom) == (tech.nm(x), tech.nm(y)), metal
        assert (pad.width(), pad.height()) == (800, 600), metal
