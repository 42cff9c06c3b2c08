# ============================================================================
# test_makefile.py    Make targets refuse bad names and unbuilt blocks
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = sorted(path.stem for path in (ROOT / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))
UNBUILT = [name for name in CONFIGS if not (ROOT / "blocks" / f"{name}.py").exists()]


def make(*arguments, folder=ROOT):
    return subprocess.run(["make", "--no-print-directory", *arguments], cwd=folder, capture_output=True, text=True)


def pending_reason(name):
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0] == f"layout:{name}":
            return " ".join(words[1].split())
    raise AssertionError(f"no layout:{name} row on signoff/pending")


@pytest.mark.parametrize("name", ["nokit", "", "../x", "prims dac6"])
def test_bad_name(name):
    done = make("bench", f"NAME={name}")
    assert done.returncode != 0
    assert f"NAME={name} is not a configuration" in done.stderr
    assert f"the names are {' '.join(CONFIGS)}" in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("target", ["layout", "ringcheck", "stress", "drc", "lvs", "pex", "bench", "mc"])
def test_unbuilt_block(target):
    assert UNBUILT, "every block is built; this test needs a configuration without a generator"
    name = UNBUILT[0]
    done = make(target, f"NAME={name}", "RUNS=40", "SEED=7")
    assert done.returncode != 0 and done.stdout == ""
    lines = done.stderr.splitlines()
    assert len(lines) == 1
    assert f"{name} has no generator yet (blocks/{name}.py); pending: layout:{name} {pending_reason(name)}" in lines[0]


def test_help():
    done = make("help")
    assert done.returncode == 0
    for target in ("layout", "ringcheck", "stress", "picture", "drc|lvs|pex", "bench", "mc", "mc-long", "signoff", "sizing",
                   "test"):
        assert f"make {target} " in done.stdout
    assert re.search(r"^  prims +built by blocks/prims\.py$", done.stdout, re.M)
    for name in UNBUILT:
        assert re.search(rf"^  {name} +not built yet; layout:{name} ", done.stdout, re.M)


def test_mc_long_commands():
    done = make("-n", "mc-long", "RUNS=400")
    runs = [line for line in done.stdout.splitlines() if line.startswith("signoff sim ")]
    built = [name for name in CONFIGS if name not in UNBUILT]
    assert [line.split()[2] for line in runs] == [f"signoff/{name}.toml" for name in built]
    assert all(line.endswith("--samples 400 --seed 11 --at vdd=1.08") for line in runs)
    assert f"mc-long: prims, 400 samples, seed 11, vdd 1.08 V" in done.stdout


def test_mc_long_missing_block(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "solo.toml").write_text('include = "signoff/solo.limits.toml"\n')
    (tmp_path / "signoff" / "solo.limits.toml").write_text('kind = "analog"\n')
    (tmp_path / "signoff" / "pending").write_text("layout:solo   the solo block is not drawn\n")
    done = make("mc-long", folder=tmp_path)
    assert done.returncode != 0
    assert "mc-long: solo not built yet; layout:solo the solo block is not drawn" in done.stdout
    assert "mc-long: 1 of 1 blocks not run" in done.stdout
    assert "signoff" not in done.stdout.replace("signoff/", "")


def test_missing_pending_row(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "solo.toml").write_text("\n")
    (tmp_path / "signoff" / "pending").write_text("\n")
    done = make("layout", "NAME=solo", folder=tmp_path)
    assert done.returncode != 0
    assert "pending: no layout:solo row on signoff/pending" in done.stderr


# ----------------------------------------------------------------------------
# Blocks with a schematic and no layout to sign off
# ----------------------------------------------------------------------------
# Every block of the project now has a layout, so a scratch project holds a
# block whose generator exists and whose configuration lists no layout.

@pytest.mark.parametrize("target", ["drc", "lvs", "pex", "picture"])
def test_unsigned_layout(tmp_path, target):
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    for folder in ("signoff", "blocks"):
        (tmp_path / folder).mkdir()
    (tmp_path / "blocks" / "solo.py").write_text("# solo.py    scratch generator\n")
    (tmp_path / "signoff" / "solo.toml").write_text('[[cell]]\nname = "solo"\nlayout = ""\n')
    (tmp_path / "signoff" / "pending").write_text("layout:solo   the solo block is placed but not wired\n")
    done = make(target, "NAME=solo", folder=tmp_path)
    assert done.returncode != 0 and done.stdout == ""
    lines = done.stderr.splitlines()
    assert len(lines) == 1
    assert ('solo has no layout to sign off yet (layout = "" in signoff/solo.toml); '
            "pending: layout:solo the solo block is placed but not wired") in lines[0]


def test_mc_ends_with_the_yield_summary():
    done = make("-n", "mc", "NAME=dac6", "RUNS=40", "SEED=7")
    commands = done.stdout.splitlines()
    assert commands[-2] == "signoff sim signoff/dac6.toml static --samples 40 --seed 7 --at vdd=1.08"
    assert commands[-1].endswith("-m roadbed.measure.yieldsum build/signoff/dac6.sim.static/spec/static --samples 40")


def test_mc_of_prims_has_no_yield_summary():
    done = make("-n", "mc", "NAME=prims")
    assert done.stdout.splitlines()[-1].startswith("signoff sim signoff/prims.toml mirror ")
    assert "yieldsum" not in done.stdout
