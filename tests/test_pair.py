# ============================================================================
# test_pair.py    Pair ports, device counts, centroids and refusals
# ============================================================================

import pytest

from roadbed import RoadbedError, pair

ACCEPTED = [
    ("ABBA",       4),
    ("BAAB",       4),
    ("ABBAABBA",   8),
    ("AB/BA",      4),
    ("ABBA/BAAB",  8),
]


def drawn_centroids(cell, read_back, kit_lines):
    """Centroid of the ga and gb gates in um, from the GDS, each gate matched to its device line."""
    gates = read_back(cell).gates()
    gates.sort(key=lambda gate: (-round(gate.bbox().center().y), gate.bbox().center().x))
    lines = kit_lines(cell)
    assert len(gates) == len(lines)
    places = {}
    for gate, words in zip(gates, lines):
        centre = gate.bbox().center()
        places.setdefault(words[2], []).append((centre.x, centre.y))
    return {net: (sum(x for x, _ in spots) / len(spots), sum(y for _, y in spots) / len(spots))
            for net, spots in places.items()}


# ----------------------------------------------------------------------------
# Ports and devices
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("pattern, fingers", [("ABBA", 4), ("ABBA/BAAB", 8)])
def test_ports(pattern, fingers):
    cell = pair("nfet_01v8_lvt", w=1, l=0.5, fingers=fingers, pattern=pattern)
    assert list(cell.ports) == cell.subckt.ports == ["da", "db", "ga", "gb", "s", "b"]


# Every unit stands on its own island, with the dummies at both of its ends
@pytest.mark.parametrize("pattern, fingers, dummies, count", [
    ("ABBA",      4, True,  2 * 4 + 2 * 1 * 4),
    ("ABBA",      8, 2,     2 * 8 + 2 * 2 * 4),
    ("ABBA",      4, False, 2 * 4),
    ("ABBA/BAAB", 8, True,  2 * 8 + 2 * 1 * 8),
])
def test_one_line_per_finger(pattern, fingers, dummies, count, kit_lines):
    lines = kit_lines(pair("nfet_01v8_lvt", w=1, l=0.5, fingers=fingers, pattern=pattern, dummies=dummies))
    assert len(lines) == count
    for words in lines:
        assert not any(word.lower().startswith(("nf=", "m=", "mult=")) for word in words)
    assert sum(words[2] == "ga" for words in lines) == sum(words[2] == "gb" for words in lines) == fingers


@pytest.mark.parametrize("dummies", [1, 2])
def test_dummies_on_bulk(dummies, kit_lines):
    lines = kit_lines(pair("nfet_01v8_lvt", w=1, l=0.5, fingers=4, pattern="ABBA", dummies=dummies))
    for words in lines[:dummies] + lines[-dummies:]:
        assert words[1:5] == ["s", "b", "s", "b"]
    island = {letter: ["b"] * dummies + [gate] * 2 + ["b"] * dummies for letter, gate in (("A", "ga"), ("B", "gb"))}
    assert [words[2] for words in lines] == sum((island[letter] for letter in "ABBA"), [])
    for words in lines:
        drain, gate, source, bulk = words[1:5]
        assert (drain, gate) in (("da", "ga"), ("db", "gb"), ("s", "b")) and (source, bulk) == ("s", "b")


def test_user_call(kit_lines):
    cell = pair("nfet_01v8_lvt", w=4, l=1, fingers=4, pattern="ABBA", dummies=True)
    widths = {word for words in kit_lines(cell) for word in words if word.startswith(("w=", "l="))}
    assert widths == {"w=4", "l=1"}


# ----------------------------------------------------------------------------
# Centroids
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("pattern, fingers", ACCEPTED)
def test_centroids_equal(pattern, fingers, read_back, kit_lines):
    cell = pair("nfet_01v8_lvt", w=1, l=0.5, fingers=fingers, pattern=pattern)
    assert cell.centroids["A"] == pytest.approx(cell.centroids["B"], abs=1e-12)
    drawn = drawn_centroids(cell, read_back, kit_lines)
    assert drawn["ga"] == pytest.approx(drawn["gb"], abs=1e-3)


def test_centroids_of_a_refused_order():
    from roadbed.pair import centroids
    assert centroids(["AABB"]) == {"A": (-1.0, 0.0), "B": (1.0, 0.0)}
    assert centroids(["AB", "AB"]) == {"A": (-0.5, 0.0), "B": (0.5, 0.0)}


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("pattern, words", [
    ("AAB",       "2 A and 1 B"),
    ("AABB",      "centroid"),
    ("ABAB",      "centroid"),
    ("AB/AB",     "centroid"),
    ("ABCA",      "'C'"),
    ("abba",      "'a'"),
    ("",          "empty"),
    ("ABBA/",     "empty row"),
    ("ABBA/AB",   "unequal length"),
])
def test_refused_pattern(pattern, words):
    with pytest.raises(RoadbedError) as fault:
        pair("nfet_01v8_lvt", w=1, l=0.5, fingers=4, pattern=pattern)
    assert repr(pattern) in str(fault.value) and words in str(fault.value)


def test_refused_pattern_type():
    with pytest.raises(RoadbedError, match="None"):
        pair("nfet_01v8_lvt", w=1, l=0.5, fingers=4, pattern=None)


@pytest.mark.parametrize("pattern, fingers, suggest", [
    ("ABBA/BAAB", 4, "multiple of 8, such as fingers=8"),
    ("ABBA",      3, "multiple of 4, such as fingers=4"),
    ("ABBA",      6, "multiple of 4"),
])
def test_refused_fingers(pattern, fingers, suggest):
    with pytest.raises(RoadbedError, match=suggest):
        pair("nfet_01v8_lvt", w=1, l=0.5, fingers=fingers, pattern=pattern)


def test_refused_fingers_sentence():
    with pytest.raises(RoadbedError) as fault:
        pair("nfet_01v8_lvt", w=1, l=0.5, fingers=3, pattern="ABBA")
    assert str(fault.value) == ("fingers=3 cannot be shared by the 2 A units of 'ABBA', because every unit needs "
                                "an even number of fingers to keep its drain between its gates; use a multiple "
                                "of 4, such as fingers=4")


@pytest.mark.parametrize("device, w, l", [("nokit", 1, 0.5), ("nfet_01v8_lvt", 1, 0.3)])
def test_refused_device(device, w, l):
    with pytest.raises(RoadbedError):
        pair(device, w=w, l=l, fingers=4)
