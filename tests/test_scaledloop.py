# ============================================================================
# test_scaledloop.py    Netlist of the code-scaled common-mode loop
# ============================================================================

import re
from collections import Counter

import pytest

from roadbed import tech
from roadbed.sizing import candidates, loop, scaledloop
from roadbed.sizing.spice import SpiceError

SIZES    = candidates.study_sizes()
SCALED   = {"kind": "scaled"}
FILTERED = {"kind": "scaled", "filter": loop.FILTER}
KIT_MOS  = re.compile(rf"^x\S+( \S+){{4}} {tech.PREFIX}[np]fet_01v8(_lvt)? w=[\d.]+ l=[\d.]+$")
BENCH    = ("lsplit", "cfilter", "evnext", "lopen", "copen", "vprobe", "vrprobe")


def lines(candidate="f61r6", changes=SCALED):
    return loop.loop_lines(SIZES, candidate, changes)


def fields(found, prefix):
    """Fields of every line whose instance starts with x and prefix."""
    return [line.split() for line in found if line.startswith("x" + prefix)]


def strings(found, name):
    """{string: units in series} of one copy's strings."""
    units = Counter(re.match(rf"x{name}f(\d+)s\d+$", words[0]).group(1) for words in fields(found, name + "f"))
    return dict(units)


# ----------------------------------------------------------------------------
# Tail copies
# ----------------------------------------------------------------------------

def test_shares_become_whole_unit_strings():
    found = lines()

    # doublet tail: six fingers on iout, one on vbase
    expected = {"sti": (6, 5), "stv": (1, 5), "xsi": (3, 5), "xsv": (1, 10), "bsi": (3, 5),
                "kti": (9, 5), "ktv": (3, 10), "ut": (1, 5), "uu": (1, 5)}
    for name, (count, series) in expected.items():
        assert strings(found, name) == {str(k): series for k in range(count)}, name
    assert not fields(found, "bsv")
    for words in fields(found, "sti") + fields(found, "ktv"):
        assert words[2] in ("iout", "vbase") and words[4] == "0" and words[5:] == [
            f"{tech.PREFIX}nfet_01v8", "w=4", "l=2"]

    # top of each string on its drain, bottom on ground
    top = {words[0]: words[1:4] for words in fields(found, "ktv")}
    assert top["xktvf2s0"] == ["ks", "vbase", "ktvs2n1"]
    assert top["xktvf2s9"] == ["ktvs2n9", "vbase", "0"]


def test_pair_tail_copies_on_vbase_alone():
    found = lines("e14p")
    assert strings(found, "stv") == {str(k): 5 for k in range(14)}
    assert not fields(found, "sti") and not fields(found, "bs")


@pytest.mark.parametrize("share", [0.25, 0.05, 0, -0.1])
def test_share_that_is_no_whole_number_of_units_raises(share):
    with pytest.raises(SpiceError):
        lines(changes={"kind": "scaled", "scaled": {"steer_tail": share}})


# ----------------------------------------------------------------------------
# Devices and nodes
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("changes", [SCALED, FILTERED])
def test_only_kit_mos_devices(changes):
    for candidate in candidates.CANDIDATES:
        found = lines(candidate, changes)
        for line in found:
            assert KIT_MOS.match(line), line
        assert not [line for line in found if line.startswith(BENCH)]


def test_vcm_gates_move_to_vcmf_with_the_filter():
    plain, filtered = lines(), lines(changes=FILTERED)
    gated = lambda found, node: sorted(words[0] for words in (line.split() for line in found) if words[2] == node)
    assert gated(plain, "vcm") == ["xkdf0", "xsraf0", "xsrbf0", "xucf0", "xudf0"]
    assert gated(filtered, "vcmf") == ["xkdf0", "xsraf0", "xsrbf0", "xucf0", "xudf0", "xvfcf0", "xvfcf1",
                                       "xvfcf2", "xvfcf3"]
    assert gated(filtered, "vcm") == []
    assert filtered[-len(loop.filter_lines(loop.design_of(FILTERED))):] == loop.filter_lines(loop.design_of(FILTERED))
    assert not [line for line in plain if "vcmf" in line.split()]


def test_steering_pair_and_breaks():
    found = lines()
    assert fields(found, "kaf") == [["xkaf0", "vbl", "vtg", "ks", "0", f"{tech.PREFIX}nfet_01v8_lvt", "w=2", "l=2"]]
    assert fields(found, "kdf") == [["xkdf0", "vdd_slow", "vcm", "ks", "0", f"{tech.PREFIX}nfet_01v8_lvt", "w=2",
                                     "l=2"]]
    deck = loop.netlist(SIZES, "f61r6", 63, "tian", design=SCALED)
    assert "vrprobe vtg vn dc 0 ac 0" in deck and "vprobe vcmfb sb dc 0 ac 1" in deck
    gates = [line.split()[2] for line in deck if line.startswith("xldaf")]
    assert gates == ["vcmfb", "vcmfb", "vbl", "vbl", "vbl"]


def test_preset_transmission_gate_and_tail_switches():
    found = lines()
    assert fields(found, "wnf") == [["xwnf0", "vn", "en", "vcm", "0", f"{tech.PREFIX}nfet_01v8", "w=1", "l=0.5"]]
    assert fields(found, "wpf") == [["xwpf0", "vn", "enb", "vcm", "vdd_slow", f"{tech.PREFIX}pfet_01v8_lvt", "w=1",
                                     "l=0.5"]]
    assert [words[1:5] for words in fields(found, "utwf") + fields(found, "uuwf")] == [
        ["co", "enb", "cot", "0"], ["cob", "enb", "cobt", "0"]]
    assert not fields(found, "pu") and not fields(found, "pz")
    start = loop.start_deck("f61r6", "tt", 0, start="high", sizes=SIZES, design=SCALED)
    assert "ven en 0 pwl(0 1.08 5e-07 1.08 5.01e-07 0)" in start
    assert "venb enb 0 pwl(0 0 5e-07 0 5.01e-07 1.08)" in start


def test_preset_from_switched_units():
    """With preset_units, vn and the filter's capacitor take their preset from vpre, never from vcm."""
    found = lines(changes={**FILTERED, "scaled": {"preset_units": 8}})
    assert [words[1:5] for words in fields(found, "wnf") + fields(found, "wpf")] == [
        ["vn", "en", "vpre", "0"], ["vn", "enb", "vpre", "vdd_slow"]]
    assert [words[1:5] for words in fields(found, "vfnf") + fields(found, "vfpf")] == [
        ["vcmf", "en", "vpre", "0"], ["vcmf", "enb", "vpre", "vdd_loop"]]
    switches = [words[1:4] for words in fields(found, "pu") if re.match(r"xpu\d+wf", words[0])]
    assert len(switches) == 8 and all(words[:2] == ["vpre", "enb"] for words in switches)
    dumps = [words[1:3] for words in fields(found, "pu") if re.match(r"xpu\d+df", words[0])]
    assert all(words == ["0", "vdd"] for words in dumps)
    assert [words[1:4] for words in fields(found, "pzf")] == [["vpre", "vpre", "0"]] * 4
    assert not [line for line in lines(changes=FILTERED) if " vpre " in line]


@pytest.mark.parametrize("changes", [SCALED, FILTERED, {**FILTERED, "scaled": {"preset_units": 8}}])
@pytest.mark.parametrize("split", loop.SPLITS)
@pytest.mark.parametrize("bench", ["dc", "tian", "fast"])
def test_instance_names_unique(changes, split, bench):
    """ngspice keeps one of two instances that share a name without a word, so every name must be new."""
    for candidate in candidates.CANDIDATES:
        found = loop.netlist(SIZES, candidate, 63, bench, split, changes)
        names = [line.split()[0].lower() for line in found if line.strip() and not line.startswith(("*", "."))]
        repeated = sorted({name for name in names if names.count(name) > 1})
        assert repeated == [], repeated


def test_reference_step_moves_the_sense_gates_alone():
    deck = loop.reference_deck("f61r6", "tt", 63, sizes=SIZES, design=FILTERED)
    assert "vrefstep vcmr vcmf dc 0" in deck
    assert sorted(re.findall(r"^(x\w+) \S+ vcmr ", deck, re.M)) == ["xsraf0", "xsrbf0"]


def test_refused_designs():
    with pytest.raises(SpiceError):
        loop.design_of({"kind": "round6"})
    with pytest.raises(SpiceError):
        loop.design_of({"kind": "scaled", "scaled": {"trim": 1}})
    with pytest.raises(SpiceError):
        lines(changes={"kind": "scaled", "split_fast": True})


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

def stdout_of(values, low=None):
    """VALUE lines for every figure: 1 V nodes, 0.1 uA branches that add up, 0.3 V margins but low."""
    printed = {}
    for name, _ in values:
        if name.startswith("vds_"):
            printed[name] = 0.35 if name[4:] != low else 0.06
        elif name.startswith("vdsat_"):
            printed[name] = 0.05
        else:
            printed[name] = 1e-7 if name.startswith("i_") else 1.0
    branches = [name for name in printed if name.startswith("i_") and name not in ("i_vdd", "i_trim", "i_dump")]
    printed["i_vdd"] = 1e-7 * len(branches)
    return "".join(f"VALUE {name} {value:g}\n" for name, value in printed.items())


def test_op_values_name_the_scaled_nodes():
    names = [name for name, _ in loop.op_values(SIZES, "f61r6", SCALED)]
    assert {"ks", "co", "cob", "cs", "vbl", "vn", "i_trim", "i_dump"} <= set(names)
    assert not {"csa", "csb", "vpre", "vgate"} & set(names)
    assert "vds_kaf0" in names and "vdsat_ktvf2s9" in names and "vds_pbf0" in names
    deck = loop.op_deck("f61r6", "tt", 63, sizes=SIZES, design=SCALED)
    assert "echo VALUE ks $&ks" in deck and "v(csa)" not in deck


def test_op_figures_leave_out_switches_and_lower_units():
    values = loop.op_values(SIZES, "f61r6", SCALED)
    for low, counted in (("utwf0", False), ("cnf0", False), ("wpf0", False), ("ktvf0s3", False), ("kaf0", True)):
        row = loop.op_figures(stdout_of(values, low), "f61r6", SIZES, design=SCALED)
        assert (row["worst_device"] == low) == counted, low
        assert row["i_paths"] == pytest.approx(2e-7)
    with pytest.raises(SpiceError, match="missing"):
        loop.op_figures("VALUE outa 0.74\n", "f61r6", SIZES, design=SCALED)
