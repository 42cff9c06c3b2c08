# ============================================================================
# test_cosim.py    The static deck's d_cosim wiring on a weighted-sum DAC
# ============================================================================

import os
import subprocess
from pathlib import Path

import numpy as np
import pytest
from conftest import block

from roadbed.measure.linearity import linearity
from roadbed.measure.posts import main
from roadbed.measure.posts.reading import read_table
from roadbed.sizing import spice

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DECK  = ROOT / "benches" / "dac6_static.sp"
VDD   = 1.08
UNIT  = 250e-9
BENCH = {"SIGNOFF_VDD": str(VDD), "SIGNOFF_DNL_LIMIT_LSB": "0.5", "SIGNOFF_INL_LIMIT_LSB": "1.0",
         "SIGNOFF_MONOTONIC_STEP_LSB": "0.1"}

dac6_block = block("dac6")

# An ideal DAC of 250 nA units in place of dac6, with its bias nodes held
STAND_IN = [
    "bdut vdd iout i = {unit} * (8 * (v(t1) + v(t2) + v(t3) + v(t4) + v(t5) + v(t6) + v(t7))"
    " + 4 * v(b2) + 2 * v(b1) + v(b0)) / {vdd} + 2p".format(unit=UNIT, vdd=VDD),
    f"vbias_p bias_p 0 {0.6 * VDD}",
    f"vbias_c bias_c 0 {0.3 * VDD}",
]


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    """The counter and decoder built by the project's make rule into a build folder of their own."""
    build = tmp_path_factory.mktemp("build")
    run = subprocess.run(["make", "-s", "cosim", f"BUILD={build}"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return build / "cosim" / "code_sweep.so"


def deck(library, change=None):
    """The static deck on the stand-in, with one text change applied."""
    text = DECK.read_text()
    assert text.count("$ROOT/build/cosim/code_sweep.so") == 1
    text = text.replace("$ROOT/build/cosim/code_sweep.so", str(library))
    lines = text.splitlines()
    duts = [number for number, line in enumerate(lines) if line.startswith("xdut ")]
    assert len(duts) == 1
    lines[duts[0]:duts[0] + 1] = STAND_IN
    text = "\n".join([lines[0], f".param vdd = {VDD}", *lines[1:]]) + "\n"
    text = text.replace("v(xdut.vbp)", "v(bias_p)").replace("v(xdut.vcasc)", "v(bias_c)")
    if change:
        old, new = change
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return text


def simulate(tmp_path, library, capsys, change=None):
    (tmp_path / "run.sp").write_text(deck(library, change))
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    code = main(["static"], {**BENCH, "SIGNOFF_DIR": str(tmp_path)})
    out, err = capsys.readouterr()
    return code, out, err


def test_stand_in_is_linear(tmp_path, library, capsys):
    code, out, err = simulate(tmp_path, library, capsys)
    assert code == 0, err
    figures = {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}
    assert figures["dnl_max_lsb"] < 1e-3 and figures["inl_max_lsb"] < 1e-3
    assert figures["monotonic"] == 1
    assert figures["lsb_na"] == pytest.approx(250, rel=1e-3)


def test_binary_order_reversed_fails(tmp_path, library, capsys):
    """The probe's wiring, b0 first: b2 and b0 swap, which the post must name, never pass as DNL."""
    code, out, err = simulate(tmp_path, library, capsys, ("db2 db1 db0] sweep", "db0 db1 db2] sweep"))
    assert code == 1 and out == ""
    assert "benchpost static: decoder: code 1: line b2 is 1, the model gives 0" in err
    assert "dnl" not in err


def test_code_bits_reversed_fails(tmp_path, library, capsys):
    code, out, err = simulate(tmp_path, library, capsys,
                              ("[dclk] [dc5 dc4 dc3 dc2 dc1 dc0", "[dclk] [dc0 dc1 dc2 dc3 dc4 dc5"))
    assert code == 1 and out == ""
    assert "step 1 at 2.99e-07 s: the counter reads code 32, not 1" in err   # 150 ns hold, sampled 1 ns before its end


# ----------------------------------------------------------------------------
# dac6 under d_cosim against a dc sweep of bench sources
# ----------------------------------------------------------------------------

def dac6_deck(body, library):
    """A deck of dac6 at tt, 27 C and 1.08 V, with the deck's title line dropped."""
    lines = body.replace("$ROOT/build/cosim/code_sweep.so", str(library)).splitlines()
    return "\n".join([lines[0], f".param vdd = {VDD}", spice.library("tt"), ".temp 27",
                      ".include dac6.spice", *lines[1:]]) + "\n"


def test_dac6_matches_dc_sweep(tmp_path, library, capsys):
    """Every code current of the co-simulated sweep within 0.01 LSB of the dc sweep, DNL and INL too."""
    decks = {"cosim": DECK.read_text(), "sweep": (CASES / "dac6_dc_sweep.sp").read_text()}
    currents = {name: tmp_path / name for name in decks}
    for folder in currents.values():
        folder.mkdir()
        dac6_block.dac6(dac6_block.read_sizes()).netlist(folder / "dac6.spice")
    spice.run_all({name: dac6_deck(body, library) for name, body in decks.items()}, tmp_path, workers=2)

    assert main(["static"], {**BENCH, "SIGNOFF_DIR": str(currents["cosim"])}) == 0
    figures = {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    rows = (currents["cosim"] / "linearity.dat").read_text().splitlines()[1:]
    cosim = np.array([float(row.split()[1]) for row in rows])
    sweep = np.array(read_table(currents["sweep"] / "static.dat", "v-sweep", ("iout",))["iout"])

    result = linearity(sweep.tolist(), 0.5, 1.0, 0.1)
    assert np.max(np.abs(cosim - sweep)) / result.lsb < 0.01
    assert figures["dnl_max_lsb"] == pytest.approx(result.dnl_max, abs=0.01)
    assert figures["inl_max_lsb"] == pytest.approx(result.inl_max, abs=0.01)
