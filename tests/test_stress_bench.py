# ============================================================================
# test_stress_bench.py    Benches with and without layout sa and sb
# ============================================================================

import os
import re
import subprocess
from pathlib import Path

import pytest
from conftest import block

ROOT = Path(__file__).resolve().parent.parent
MIRROR_BOUND_PCT = 0.1     # copy error change that the layout's sa and sb may cause
PAIR_BOUND_UV = 20.0       # offset that the layout's sa and sb may cause
LENGTHS = re.compile(r"\s+sa=\S+\s+sb=\S+")


def prims():
    return block("prims")


def transistor_models(process="tt"):
    """The tt section of the kit's library cut down to its transistor models, which load in a fraction of the time."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/combined/continuous"
    files = [kit / f"parameters_fet_{process}.spice", kit / "parameters_res_nom.spice",
             kit / "parameters_cap_nom.spice", kit / "models_global.spice", kit / "models_fet.spice"]
    for path in files:
        assert path.is_file(), f"kit model file {path} is missing"
    switches = [f".param {name}" for name in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
                                               "process_mc_factor=1", "mismatch_factor=1")]
    return switches + [f".include {path}" for path in files]


def run(tmp_path, bench, netlist, figure, tag, extra=()):
    """One bench at tt 27 C, 1.08 V on a schematic netlist; the printed figure.

    extra lines go into the bench's control block, before its end.
    """
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    end = lines.index(".endc")
    lines[end:end] = list(extra)
    deck = "\n".join([lines[0], *transistor_models(), ".temp 27", ".options num_threads=1",
                      ".param vdd = 1.08", netlist, *lines[1:]])
    folder = tmp_path / tag
    folder.mkdir()
    (folder / "deck.sp").write_text(deck + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    found = re.search(rf"^{figure}\s*=\s*(\S+)", done.stdout, re.M)
    assert done.returncode == 0 and found, done.stdout[-2000:] + done.stderr[-2000:]
    return float(found.group(1))


def netlists(tmp_path, cell):
    """The cell's netlist as written, and the same with every sa and sb taken out."""
    text = cell.netlist(tmp_path / f"{cell.name}.spice").read_text()
    assert LENGTHS.search(text), "the written netlist carries no sa and sb"
    return text, LENGTHS.sub("", text)


@pytest.mark.parametrize("maker, bench, figure, bound", [
    ("mirror_n",  "mirror.sp",    "copy_dev_pct", MIRROR_BOUND_PCT),
    ("mirror_p",  "mirror_p.sp",  "copy_dev_pct", MIRROR_BOUND_PCT),
    ("mirror_pr", "mirror_pr.sp", "copy_dev_pct", MIRROR_BOUND_PCT),
    ("pair_n",    "pair.sp",      "vos_dev_uv",   PAIR_BOUND_UV),
    ("pair_nr",   "pair_rows.sp", "vos_dev_uv",   PAIR_BOUND_UV),
])
def test_layout_lengths(maker, bench, figure, bound, tmp_path):
    """Layout sa and sb move a mirror's signed copy deviation or a pair's signed offset by less than the bound."""
    with_lengths, without = netlists(tmp_path, getattr(prims(), maker)())
    stressed = run(tmp_path, bench, with_lengths, figure, "with")
    plain = run(tmp_path, bench, without, figure, "without")
    assert abs(stressed - plain) < bound
