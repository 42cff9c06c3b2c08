# ============================================================================
# test_sizing_loop.py    Decks of the two-path common-mode loop
# ============================================================================

import re

import numpy as np
import pytest

from roadbed import tech
from roadbed.measure import cmloop
from roadbed.sizing import candidates, loop, loopstudy, spice
from roadbed.sizing.spice import SpiceError

SIZES   = candidates.study_sizes()
KIT_MOS = re.compile(rf"^x\S+( \S+){{4}} {tech.PREFIX}[np]fet_01v8(_lvt)? w=[\d.]+ l=[\d.]+$")
BENCH   = ("lsplit", "cfilter", "evnext", "lopen", "copen")
LOOP_CHANGES = loopstudy.LOOP


def decks(candidate="e14p", corner="tt", code=63):
    """Every deck of one point, by a short name."""
    found = {"op": loop.op_deck(candidate, corner, code, sizes=SIZES),
             "op_seed": loop.op_deck(candidate, corner, code, seed=3, sizes=SIZES),
             "tian": loop.tian_deck(candidate, corner, code, sizes=SIZES),
             "fast_alone": loop.tian_deck(candidate, corner, code, slow="held", sizes=SIZES),
             "step": loop.step_deck(candidate, corner, code, sizes=SIZES),
             "damping": loop.start_deck(candidate, corner, code, split="damping", sizes=SIZES)}
    for start in ("low", "high"):
        found[f"start_{start}"] = loop.start_deck(candidate, corner, code, start=start, sizes=SIZES)
        found[f"discharged_{start}"] = loop.start_deck(candidate, corner, code, start=start, discharged=True,
                                                       sizes=SIZES)
    return found


def named(deck, prefix):
    return [line for line in deck.splitlines() if line.startswith(prefix)]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", ["tt", "ss", "ff", "ss_cold", "ff_hot"])
def test_every_deck_has_a_title_and_an_end(corner):
    for name, deck in decks(corner=corner).items():
        lines = deck.splitlines()
        assert lines[0].startswith("* ") and f"e14p {corner} code 63" in lines[0], name
        assert lines[-1] == ".end", name
        assert "vdd vdd 0 1.08" in lines, name


def test_no_multiplier_and_unique_instances():
    for candidate in candidates.CANDIDATES:
        for name, deck in decks(candidate).items():
            assert not re.search(r"\bm=", deck), f"{candidate} {name}"
            netlist = deck.split("\n.control\n")[0]
            instances = [line.split()[0] for line in netlist.splitlines() if line[:1].isalpha()]
            assert len(instances) == len(set(instances)), f"{candidate} {name}"


def test_loop_lines_are_kit_mos_only():
    lines = loop.loop_lines(SIZES, "e14p")
    for line in lines:
        assert KIT_MOS.match(line), line
        assert "res" not in line.split()[5] and "cap" not in line.split()[5], line
    assert not [line for line in lines if line.startswith(BENCH)]


def test_bench_elements_stay_in_the_bench():
    deck = decks()
    assert named(deck["op"], "lsplit") == ["lsplit outa outb 1000"]
    assert named(deck["op"], "cfilter") == ["cfilter outa outb 2e-12"]
    assert named(deck["op"], "evnext") == ["evnext vnext 0 vcm 0 1"]
    assert not named(deck["damping"], "lsplit")
    assert named(deck["damping"], "xdinaf0") == [f"xdinaf0 outa outa dtaila 0 {tech.PREFIX}nfet_01v8_lvt w=8 l=0.5"]
    assert named(deck["fast_alone"], "lopen") and not named(deck["tian"], "lopen")


def test_preset_switches_and_gate():
    deck = decks()["op"]
    for k in range(8):
        for switch in ("w", "d"):
            assert named(deck, f"xpu{k}{switch}f0 ")[0].endswith("pfet_01v8_lvt w=1 l=2")
    assert not named(deck, "xpu8")
    assert len(named(deck, "xpzf")) == 4 and all(line.endswith("nfet_01v8 w=1 l=4") for line in named(deck, "xpzf"))
    assert named(deck, "xwnf0") == [f"xwnf0 vn en vpre 0 {tech.PREFIX}nfet_01v8 w=1 l=0.5"]
    assert named(deck, "xwpf0") == [f"xwpf0 vn enb vpre vdd_slow {tech.PREFIX}pfet_01v8_lvt w=1 l=0.5"]
    start = decks()["start_low"]
    assert "ven en 0 pwl(0 1.08 5e-07 1.08 5.01e-07 0)" in start
    assert ".ic v(outa)=0 v(outb)=0" in start and "v(vn)=0" in decks()["discharged_high"]


def test_mismatch_only_with_a_seed():
    deck = decks()
    assert re.search(r"^\.lib \S+ tt_mm$", deck["op_seed"], re.M) and ".option seed=3" in deck["op_seed"]
    assert re.search(r"^\.lib \S+ tt$", deck["op"], re.M) and ".option seed" not in deck["op"]


def test_refused_arguments():
    with pytest.raises(SpiceError):
        loop.op_deck("e14p", "hot", 63, sizes=SIZES)
    with pytest.raises(SpiceError):
        loop.op_deck("e14p", "tt", 63, split="resistor", sizes=SIZES)
    with pytest.raises(SpiceError):
        loop.op_deck("e14p", "tt", 63, seed=0, sizes=SIZES)


# ----------------------------------------------------------------------------
# Slices
# ----------------------------------------------------------------------------

def test_both_candidates_have_a_slice():
    pair = candidates.slice_lines(SIZES, 63, "e14p")
    doublet = candidates.slice_lines(SIZES, 63, "f61r6")
    for lines in (pair, doublet):
        assert not [line for line in lines if line.startswith(("ecmfb", "cca", "ccb", "vca", "vcb"))]
        assert len([line for line in lines if line.startswith("xldaf")]) == 5
    assert len([line for line in pair if line.startswith("xtb0f")]) == 14
    assert len([line for line in doublet if line.startswith(("xqa1f", "xqb2f"))]) == 12
    assert [line for line in doublet if line.startswith("xqb1f")] == [
        f"xqb1f0 outb gb t1 0 {tech.PREFIX}nfet_01v8_lvt w=4 l=0.5"]


def test_load_split_between_the_paths():
    gates = [line.split()[2] for line in named(decks()["op"], "xldaf")]
    assert gates == ["vcmfb", "vcmfb", "vbl", "vbl", "vbl"]


# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

def test_op_figures_refuse_missing_or_garbled_values():
    with pytest.raises(SpiceError, match="missing"):
        loop.op_figures("VALUE outa 0.74\n", "e14p", SIZES)
    with pytest.raises(SpiceError, match="not finite"):
        loop.op_figures("VALUE outa nan\n", "e14p", SIZES)


def write_ac(path, freq, columns):
    head = "frequency " + " ".join(f"{name} {name}" for name in columns)
    rows = [" ".join([f"{f:.8e}"] + [f"{v.real:.8e} {v.imag:.8e}" for v in values])
            for f, *values in zip(freq, *columns.values())]
    path.write_text("\n".join([head, *rows]) + "\n")


def test_loop_gain_from_tian_files(tmp_path):
    freq = np.logspace(2, 9, 141)
    gain = 100 / (1 + 1j * freq / 1e5) / (1 + 1j * freq / 3e7)
    a = 2 * gain
    b = (gain * a + 2 * gain + 1) / (a - gain)
    write_ac(tmp_path / "fast_voltage.txt", freq, {"v(sb)": -a, "v(vcmfb)": np.ones_like(a)})
    write_ac(tmp_path / "fast_current.txt", freq, {"i(vprobe)": -1 / (1 + b)})
    found_freq, found = loop.loop_gain(tmp_path, "fast")
    assert np.allclose(found, gain, rtol=1e-6)
    figures = loop.stability(tmp_path, "fast")
    assert figures == pytest.approx(cmloop.loop_figures(freq, gain).__dict__, rel=1e-5)
    with pytest.raises(SpiceError):
        loop.loop_gain(tmp_path, "slow")
    (tmp_path / "fast_current.txt").write_text("frequency i(vprobe) i(vprobe)\n1e2 x 0\n")
    with pytest.raises(SpiceError):
        loop.loop_gain(tmp_path, "fast")


def test_start_file_refused_when_missing_or_garbled(tmp_path):
    with pytest.raises(SpiceError):
        loop.start_figures(tmp_path)
    (tmp_path / "start.txt").write_text("time error split\n0 0.1\n1e-9 0.1 0\n")
    with pytest.raises(SpiceError):
        loop.start_figures(tmp_path)


@pytest.mark.parametrize("changes", [{}, {"filter": loop.FILTER, "split_fast": True}])
@pytest.mark.parametrize("split", ["inductor", "damping"])
def test_instance_names_unique(changes, split):
    """ngspice keeps one of two instances that share a name without a word, so every name must be new."""
    for candidate in ("e14p", "f61r6"):
        lines = loop.netlist(SIZES, candidate, 63, "tian", split, changes)
        names = [line.split()[0].lower() for line in lines if line.strip() and not line.startswith(("*", "."))]
        repeated = sorted({name for name in names if names.count(name) > 1})
        assert repeated == [], repeated


@pytest.mark.parametrize("text, words", [("time error\n0 0.1\n", "at least two"),
                                         ("error time\n0 0.1\n1e-9 0.1\n", "not the scale 'time'"),
                                         ("time common\n0 nan\n1e-9 0.1\n", "not a finite number")])
def test_tran_file_refused(tmp_path, text, words):
    (tmp_path / "step.txt").write_text(text)
    with pytest.raises(SpiceError, match=words):
        loop.read_tran(tmp_path / "step.txt", ("error",) if "error" in text else ("common",))


# ----------------------------------------------------------------------------
# Fast path gain by hand
# ----------------------------------------------------------------------------
# One sense device a side on cs, a diode at sb, a controlled and a fixed
# load finger, and an input on a tail of its own. In uS:
#   Gs  = 10 * 10 / 20           = 5
#   Gsb = 20 + 0.5 (diode) + 0.5 = 21
#   Gc  = 40
#   Go  = 1 + 1 + 1 * 1 / (8 + 1 + 1) = 2.1
#   T0  = 5 / 21 * 40 / 2.1 = 4.5351, 13.131 dB

HAND_NODES = {"sna": ("sa", "outa", "cs"), "sra": ("sb", "vcm", "cs"), "pb": ("sb", "sb", "vdd_loop"),
              "la": ("outa", "vcmfb", "vdd_load"), "lb": ("outa", "vbl", "vdd_load"),
              "ina": ("outa", "ga", "taila"), "tb": ("taila", "vbase", "0")}
HAND_VALUES = {"sna": (10, 0, 0), "sra": (10, 0.5, 0), "pb": (20, 0.5, 0), "la": (40, 1, 0), "lb": (40, 1, 0),
               "ina": (8, 1, 0), "tb": (5, 1, 0)}


def hand_values(changes=None):
    table = dict(HAND_VALUES, **(changes or {}))
    return {f"{quantity}_{name}": value * 1e-6 for name, figures in table.items()
            for quantity, value in zip(loop.SMALL_SIGNAL, figures)}


def test_fast_gain_by_hand_case():
    found = loop.fast_gain_by_hand(HAND_NODES, hand_values())
    assert found["sense_s"] == pytest.approx(5e-6)
    assert found["sb_s"] == pytest.approx(21e-6)
    assert found["controlled_s"] == pytest.approx(40e-6)
    assert found["output_s"] == pytest.approx(2.1e-6)
    assert found["gain_db"] == pytest.approx(20 * np.log10(5 / 21 * 40 / 2.1), abs=1e-9)
    assert found["gain_db"] == pytest.approx(13.131, abs=1e-3)


def test_fast_gain_by_hand_body_effect_and_gate_on_the_output():
    """gmbs on the reference side adds to its share; an input whose gate is an output passes its gm."""
    found = loop.fast_gain_by_hand(HAND_NODES, hand_values({"sra": (10, 0.5, 10)}))
    assert found["sense_s"] == pytest.approx(10e-6 * 20 / 30)
    nodes = dict(HAND_NODES, ina=("outa", "outb", "taila"))
    found = loop.fast_gain_by_hand(nodes, hand_values())
    assert found["output_s"] == pytest.approx((1 + 1 + 9 * 1 / 10) * 1e-6)


def test_fast_gain_by_hand_refuses_a_wrong_loop():
    swapped = dict(HAND_NODES, sra=("sa", "vcm", "cs"))
    with pytest.raises(SpiceError, match="does not pair"):
        loop.fast_gain_by_hand(swapped, hand_values())
    uncontrolled = dict(HAND_NODES, la=("outa", "vbl", "vdd_load"))
    with pytest.raises(SpiceError, match="no sense pair"):
        loop.fast_gain_by_hand(uncontrolled, hand_values())
    with pytest.raises(KeyError):
        loop.fast_gain_by_hand(HAND_NODES, {k: v for k, v in hand_values().items() if k != "gds_pb"})


def test_hand_gain_refuses_missing_or_garbled_output():
    with pytest.raises(SpiceError, match="missing"):
        loop.hand_gain("VALUE gm_snaf0 1e-5\n", "e14p", 0, sizes=SIZES)
    with pytest.raises(SpiceError, match="not a number"):
        loop.hand_gain("VALUE gm_snaf0 x\n", "e14p", 0, sizes=SIZES)


def test_small_signal_deck_prints_every_device():
    deck = loop.small_signal_deck("e14p", "tt", 0, split="damping", sizes=SIZES, design=LOOP_CHANGES)
    names = loop.terminals(loop.netlist(SIZES, "e14p", 0, "fast", "damping", LOOP_CHANGES))
    assert len(re.findall(r"^echo VALUE ", deck, re.M)) == 3 * len(names)
    assert "lopen vtg vn" in deck


def test_hand_gain_against_tian(tmp_path):
    """Second simulation: Tian's dc gain of the fast path alone against the hand estimate, one point."""
    stdout = spice.run(loop.small_signal_deck("e14p", "tt", 0, split="damping", sizes=SIZES, design=LOOP_CHANGES),
                       tmp_path / "small_signal")
    hand = loop.hand_gain(stdout, "e14p", 0, "damping", SIZES, LOOP_CHANGES)
    spice.run(loop.tian_deck("e14p", "tt", 0, split="damping", slow="held", sizes=SIZES, design=LOOP_CHANGES),
              tmp_path / "tian")
    tian = loop.stability(tmp_path / "tian", "fast")
    assert hand["gain_db"] == pytest.approx(tian["dc_gain_db"], abs=0.5)
    assert 10 < tian["dc_gain_db"] < 20
