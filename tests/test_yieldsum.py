# ============================================================================
# test_yieldsum.py    Yield summary over mismatch sample folders
# ============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from roadbed.measure.yieldsum import YieldError, main, summarize

ROOT   = Path(__file__).resolve().parent.parent
CASES  = Path(__file__).resolve().parent / "cases" / "yield"
SAMPLE = "tt_vdd_1.08_sample_{}"


def bench(tmp_path):
    folder = tmp_path / "static"
    shutil.copytree(CASES, folder)
    return folder


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_hand_count():
    # dnl_ok, inl_ok, monotonic: 70001 1 1 1, 70002 0 1 1, 70003 0 0 0;
    # the nominal folder tt_vdd_1.08 is no sample
    summary = summarize(CASES, 3)
    assert (summary.dnl, summary.inl, summary.monotonic) == (1, 2, 2)
    assert summary.seeds == (70001, 70002, 70003)
    assert summary.line == ("yield: 1 of 3 samples meet DNL, 2 of 3 meet INL, 2 of 3 are monotonic, "
                            "at vdd 1.08 V (tt, seeds 70001 to 70003)")


def test_command_line(capsys):
    assert main([str(CASES), "--samples", "3"]) == 0
    assert capsys.readouterr().out.startswith("yield: 1 of 3 samples meet DNL")
    run = subprocess.run([sys.executable, "-m", "roadbed.measure.yieldsum", str(CASES), "--samples", "4"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1 and run.stdout == ""
    assert "holds 3 sample folders, not 4" in run.stderr


@pytest.mark.parametrize("samples", [2, 4])
def test_wrong_sample_count(capsys, samples):
    with pytest.raises(YieldError, match=f"holds 3 sample folders, not {samples}"):
        summarize(CASES, samples)
    assert main([str(CASES), "--samples", str(samples)]) == 1


def test_missing_post_log(tmp_path, capsys):
    folder = bench(tmp_path)
    (folder / SAMPLE.format(70002) / "post.log").unlink()
    with pytest.raises(YieldError, match=f"sample {SAMPLE.format(70002)} has no post.log"):
        summarize(folder, 3)
    assert main([str(folder), "--samples", "3"]) == 1
    assert SAMPLE.format(70002) in capsys.readouterr().err


@pytest.mark.parametrize("old, new, words", [
    ("dnl_ok = 0", "dnl_ok = 0.5", "dnl_ok is 0.5, not 0 or 1"),
    ("inl_ok = 1", "inl_ok = 2", "inl_ok is 2, not 0 or 1"),
    ("monotonic = 1", "monotonic = nan", "monotonic is nan, not 0 or 1"),
    ("monotonic = 1\n", "", "post.log has no monotonic"),
    ("dnl_ok = 0\n", "dnl_ok = 0\ndnl_ok = 1\n", "gives dnl_ok as 0 and 1"),
])
def test_bad_flag(tmp_path, old, new, words):
    folder = bench(tmp_path)
    replace(folder / SAMPLE.format(70002) / "post.log", old, new)
    with pytest.raises(YieldError, match=f"sample {SAMPLE.format(70002)}: .*{words}"):
        summarize(folder, 3)


def test_voided_sample(tmp_path):
    # A post that failed prints no figures, only its fault
    folder = bench(tmp_path)
    (folder / SAMPLE.format(70003) / "post.log").write_text(
        "benchpost static: bias check: vbp is -0.01 V at sample 3, outside 0 V to vdd 1.08 V\n")
    with pytest.raises(YieldError, match=f"sample {SAMPLE.format(70003)}: post.log has no dnl_ok"):
        summarize(folder, 3)


def test_supply(tmp_path):
    folder = bench(tmp_path)
    replace(folder / SAMPLE.format(70003) / "run.sp", "\n.param vdd=1.08\n.include", "\n.param vdd=1.2\n.include")
    with pytest.raises(YieldError, match="sets vdd 2 ways"):
        summarize(folder, 3)

    replace(folder / SAMPLE.format(70003) / "run.sp", "vdd=1.08", "vdd=1.2")
    with pytest.raises(YieldError, match=f"disagree on vdd: 1.08 V in {SAMPLE.format(70001)}, "
                                         f"1.2 V in {SAMPLE.format(70003)}"):
        summarize(folder, 3)

    (folder / SAMPLE.format(70001) / "run.sp").unlink()
    with pytest.raises(YieldError, match=f"sample {SAMPLE.format(70001)} has no run.sp"):
        summarize(folder, 3)


def test_no_supply_line(tmp_path):
    folder = bench(tmp_path)
    path = folder / SAMPLE.format(70001) / "run.sp"
    path.write_text(path.read_text().replace(".param vdd=1.08\n", ""))
    with pytest.raises(YieldError, match="sets vdd 0 ways"):
        summarize(folder, 3)


def test_two_corners(tmp_path):
    folder = bench(tmp_path)
    (folder / SAMPLE.format(70003)).rename(folder / "ss_vdd_1.08_sample_70003")
    with pytest.raises(YieldError, match="corners ss, tt"):
        summarize(folder, 3)


def test_no_folder(tmp_path):
    with pytest.raises(YieldError, match="is missing"):
        summarize(tmp_path / "absent", 3)
    with pytest.raises(YieldError, match="at least 1"):
        summarize(CASES, 0)
