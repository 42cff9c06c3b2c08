# ============================================================================
# test_pair_bench.py    Pair bench against a planted gate shift
# ============================================================================

import re
import subprocess
from pathlib import Path

import pytest

from roadbed import pair

from test_stress_bench import transistor_models

ROOT = Path(__file__).resolve().parent.parent
SHIFT_UV = 250.0


def run_bench(tmp_path, shifted):
    """The pair bench on the schematic of pair_n, one gate shifted down by SHIFT_UV, at tt 27 C."""
    cell = pair("nfet_01v8_lvt", w=4, l=1, fingers=4, pattern="ABBA", dummies=True, name="pair_n")
    netlist = cell.netlist(tmp_path / "pair_n.spice").read_text()

    bench = (ROOT / "benches/pair.sp").read_text().splitlines()[1:]
    bench = [re.sub(r"\bpair_n$", "pair_shifted", line) if line.startswith("xdut") else line for line in bench]
    inner = {"ga": "gi gb", "gb": "ga gi"}[shifted]
    deck = "\n".join([
        "pair bench with a planted gate shift",
        *transistor_models(),
        ".temp 27",
        ".options num_threads=1",
        ".param vdd = 1.08",
        netlist,
        ".subckt pair_shifted da db ga gb s b",
        f"vshift {shifted} gi {SHIFT_UV}u",
        f"xcore da db {inner} s b pair_n",
        ".ends pair_shifted",
        *bench,
    ])
    (tmp_path / "deck.sp").write_text(deck + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    found = re.search(r"^vos_dev_uv\s*=\s*(\S+)", done.stdout, re.M)
    assert done.returncode == 0 and found, done.stdout[-2000:] + done.stderr[-2000:]
    return float(found.group(1))


@pytest.mark.parametrize("shifted, sign", [("ga", +1), ("gb", -1)])
def test_offset_of_a_known_shift(shifted, sign, tmp_path):
    """A gate held SHIFT_UV below its pin needs exactly that much more input, with the sign of its side."""
    assert run_bench(tmp_path, shifted) == pytest.approx(sign * SHIFT_UV, abs=1.0)
