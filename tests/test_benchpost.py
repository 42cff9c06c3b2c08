# ============================================================================
# test_benchpost.py    Post scripts of the dac6 testbenches on small cases
# ============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from roadbed.measure.posts import main

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
LSB   = 250e-9
I0    = 2e-12      # A at code 0 in every case
HOLD  = 50e-9      # s, each code of the static case
FILES = {"static": ("static.dat", "held.txt", "sweep.txt"),
         "compliance": ("compliance.dat",),
         "settle": ("settle.dat", "held.txt", "schedule.txt")}
TABLE = {"static": "static.dat", "compliance": "compliance.dat", "settle": "settle.dat"}
BENCH = {"SIGNOFF_VDD": "1.08", "SIGNOFF_CORNER": "tt", "SIGNOFF_SEED": "",
         "SIGNOFF_DNL_LIMIT_LSB": "0.5", "SIGNOFF_INL_LIMIT_LSB": "1.0", "SIGNOFF_MONOTONIC_STEP_LSB": "0.1"}


def case(tmp_path, mode):
    folder = tmp_path / mode
    shutil.copytree(CASES / f"dac_{mode}", folder)
    return folder


def post(mode, folder, capsys, **changes):
    """Exit code, figures and error lines of one post run in this process."""
    environ = {**BENCH, "SIGNOFF_DIR": str(folder), **changes}
    environ = {key: value for key, value in environ.items() if value is not None}
    code = main([mode], environ)
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}, err.splitlines()


def edit(path, column, change, rows=None):
    """Rewrites one column of a wrdata file; change takes and gives the value, or gives a word."""
    lines = path.read_text().splitlines()
    index = lines[0].split().index(column)
    for row in range(1, len(lines)):
        if rows is None or row - 1 in rows:
            words = lines[row].split()
            value = change(float(words[index]))
            words[index] = value if isinstance(value, str) else repr(value)
            lines[row] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")


def edit_held(path, code, key, change):
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if code is None or words[1] == str(code):
            at = words.index(key) + 1
            words[at] = repr(change(float(words[at])))
        lines.append(" ".join(words))
    path.write_text("\n".join(lines) + "\n")


def scale(folder, mode, factor):
    edit(folder / TABLE[mode], "iout", lambda value: value * factor)
    if (folder / "held.txt").exists():
        edit_held(folder / "held.txt", None, "iout", lambda value: value * factor)


# ----------------------------------------------------------------------------
# Figures of the cases
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("mode, figures", [
    ("static", {"dnl_max_lsb": 0.4, "inl_max_lsb": 0.4, "monotonic": 1, "dnl_ok": 1, "inl_ok": 1, "lsb_na": 250,
                "code_settle_ns": 10}),
    ("compliance", {"iout_dev_pct": 1.5}),
    ("settle", {"settle_ns": 40}),
])
def test_subprocess(tmp_path, mode, figures):
    folder = case(tmp_path, mode)
    environ = {**os.environ, **BENCH, "SIGNOFF_DIR": str(folder)}
    run = subprocess.run([sys.executable, "-m", "roadbed.measure.posts", mode], cwd=ROOT, env=environ,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert run.stderr == ""
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert list(printed) == list(figures)
    for name, value in figures.items():
        assert float(printed[name]) == pytest.approx(value, rel=1e-9), name

    # A fault exits 1 with its line on stderr and no figure
    (folder / FILES[mode][0]).unlink()
    run = subprocess.run([sys.executable, "-m", "roadbed.measure.posts", mode], cwd=ROOT, env=environ,
                         capture_output=True, text=True)
    assert run.returncode == 1 and run.stdout == ""
    assert run.stderr.startswith(f"benchpost {mode}: ") and "is missing" in run.stderr


def test_static_by_hand(tmp_path, capsys):
    # Codes at 2 pA + c LSB, code 32 0.3 LSB high, codes 40 to 47 0.4 LSB low:
    # DNL +0.3 at 32, -0.3 at 33, -0.4 at 40, +0.4 at 48; INL -0.4 at 40 to 47
    folder = case(tmp_path, "static")
    code, figures, _ = post("static", folder, capsys)
    assert code == 0
    assert figures["dnl_max_lsb"] == pytest.approx(0.4, rel=1e-9)
    assert figures["inl_max_lsb"] == pytest.approx(0.4, rel=1e-9)

    rows = [line.split() for line in (folder / "linearity.dat").read_text().splitlines()]
    assert rows[0] == ["code", "iout", "dnl", "inl"]
    assert [int(row[0]) for row in rows[1:]] == list(range(64))
    dnl = [float(row[2]) for row in rows[1:]]
    inl = [float(row[3]) for row in rows[1:]]
    assert dnl[0] == 0 and inl[0] == 0
    assert [round(value, 6) for value in (dnl[32], dnl[33], dnl[40], dnl[48])] == [0.3, -0.3, -0.4, 0.4]
    assert round(inl[45], 6) == -0.4 and round(inl[48], 6) == 0
    assert float(rows[64][1]) == pytest.approx(I0 + 63 * LSB, rel=1e-9)


@pytest.mark.parametrize("limit, value, flag", [
    ("SIGNOFF_DNL_LIMIT_LSB", "0.35", "dnl_ok"),
    ("SIGNOFF_INL_LIMIT_LSB", "0.35", "inl_ok"),
    ("SIGNOFF_MONOTONIC_STEP_LSB", "0.7", "monotonic"),
])
def test_static_limits_from_environment(tmp_path, capsys, limit, value, flag):
    code, figures, _ = post("static", case(tmp_path, "static"), capsys, **{limit: value})
    assert code == 0 and figures[flag] == 0
    assert sum(figures[name] for name in ("dnl_ok", "inl_ok", "monotonic")) == 2


def test_compliance_worst_at_either_end(tmp_path, capsys):
    # Case: +0.8 % at 0.3 V, -1.5 % at 0.78 V, worst at the high end
    folder = case(tmp_path, "compliance")
    code, figures, _ = post("compliance", folder, capsys)
    assert code == 0 and figures["iout_dev_pct"] == pytest.approx(1.5, rel=1e-9)

    # First point raised to +1.9 %, worst at the low end
    edit(folder / "compliance.dat", "iout", lambda value: 63 * LSB * 1.019, rows=[0])
    code, figures, _ = post("compliance", folder, capsys)
    assert code == 0 and figures["iout_dev_pct"] == pytest.approx(1.9, rel=1e-9)


def test_settle_worst_of_two_steps(tmp_path, capsys):
    # Case: 31 to 32 settles in 10 ns, 0 to 63 in 40 ns
    folder = case(tmp_path, "settle")

    # 31 to 32 still 1.5 LSB high at 2.015 us and at I32 at 2.5 us: exit at
    # 2.015 + 0.485 / 3 = 2.17667 us, so that step is now the slower
    edit(folder / "settle.dat", "iout", lambda value: I0 + 32 * LSB + 1.5 * LSB, rows=[6])
    code, figures, _ = post("settle", folder, capsys)
    assert code == 0 and figures["settle_ns"] == pytest.approx(176.6667, rel=1e-6)


# ----------------------------------------------------------------------------
# Faults, each of which must exit 1
# ----------------------------------------------------------------------------

def fails(mode, folder, capsys, words, **changes):
    code, figures, errors = post(mode, folder, capsys, **changes)
    assert code == 1 and figures == {}
    assert errors and all(line.startswith(f"benchpost {mode}: ") for line in errors)
    assert any(words in line for line in errors), errors
    return errors


@pytest.mark.parametrize("mode, name", [(mode, name) for mode, names in FILES.items() for name in names])
def test_missing_file(tmp_path, capsys, mode, name):
    folder = case(tmp_path, mode)
    (folder / name).unlink()
    fails(mode, folder, capsys, f"{name} is missing")


@pytest.mark.parametrize("mode", FILES)
@pytest.mark.parametrize("column", ["iout", "vbp", "vcasc"])
def test_missing_column(tmp_path, capsys, mode, column):
    folder = case(tmp_path, mode)
    path = folder / TABLE[mode]
    lines = path.read_text().splitlines()
    lines[0] = " ".join("other" if name == column else name for name in lines[0].split())
    path.write_text("\n".join(lines) + "\n")
    fails(mode, folder, capsys, f"has no column '{column}'")


@pytest.mark.parametrize("mode", FILES)
@pytest.mark.parametrize("word, words", [("7.7x-06", "'7.7x-06', not a number"),
                                          ("nan", "is nan, not a finite number"),
                                          ("-inf", "is -inf, not a finite number")])
def test_garbled_number(tmp_path, capsys, mode, word, words):
    folder = case(tmp_path, mode)
    edit(folder / TABLE[mode], "iout", lambda value: word, rows=[4])
    fails(mode, folder, capsys, words)


@pytest.mark.parametrize("mode", FILES)
def test_short_row(tmp_path, capsys, mode):
    folder = case(tmp_path, mode)
    path = folder / TABLE[mode]
    lines = path.read_text().splitlines()
    lines[3] = " ".join(lines[3].split()[:3])
    path.write_text("\n".join(lines) + "\n")
    fails(mode, folder, capsys, f"3 values under {len(lines[0].split())} columns")


@pytest.mark.parametrize("mode, variable", [
    ("static", "SIGNOFF_VDD"), ("static", "SIGNOFF_DNL_LIMIT_LSB"), ("static", "SIGNOFF_INL_LIMIT_LSB"),
    ("static", "SIGNOFF_MONOTONIC_STEP_LSB"), ("static", "SIGNOFF_DIR"),
    ("compliance", "SIGNOFF_VDD"), ("compliance", "SIGNOFF_DIR"),
    ("settle", "SIGNOFF_VDD"), ("settle", "SIGNOFF_DIR"),
])
def test_missing_environment(tmp_path, capsys, mode, variable):
    fails(mode, case(tmp_path, mode), capsys, f"environment variable {variable} is not set", **{variable: None})


@pytest.mark.parametrize("mode, variable, value, words", [
    ("static", "SIGNOFF_VDD", "1.08V", "SIGNOFF_VDD is '1.08V', not a number"),
    ("compliance", "SIGNOFF_VDD", "", "SIGNOFF_VDD is '', not a number"),
    ("static", "SIGNOFF_DNL_LIMIT_LSB", "0", "SIGNOFF_DNL_LIMIT_LSB is 0.0, not positive"),
    ("static", "SIGNOFF_INL_LIMIT_LSB", "nan", "SIGNOFF_INL_LIMIT_LSB is nan, not a finite number"),
])
def test_garbled_environment(tmp_path, capsys, mode, variable, value, words):
    fails(mode, case(tmp_path, mode), capsys, words, **{variable: value})


def test_no_run_folder(tmp_path, capsys):
    fails("static", tmp_path / "absent", capsys, "run folder")


@pytest.mark.parametrize("mode, code", [("static", 32), ("settle", 32)])
def test_held_point(tmp_path, capsys, mode, code):
    folder = case(tmp_path, mode)
    sweep = I0 + code * LSB + (0.3 * LSB if mode == "static" else 0)
    edit_held(folder / "held.txt", code, "iout", lambda value: sweep + 0.0099 * LSB)
    assert post(mode, folder, capsys)[0] == 0
    edit_held(folder / "held.txt", code, "iout", lambda value: sweep + 0.0101 * LSB)
    fails(mode, folder, capsys, "LSB apart (limit 0.01 LSB)")


@pytest.mark.parametrize("mode", ["static", "settle"])
def test_held_message_plain_numbers(tmp_path, capsys, mode):
    folder = case(tmp_path, mode)
    edit_held(folder / "held.txt", 32, "iout", lambda value: value + 0.5 * LSB)
    errors = fails(mode, folder, capsys, "LSB apart")
    assert not any("np." in line for line in errors), errors


@pytest.mark.parametrize("mode", FILES)
@pytest.mark.parametrize("column", ["vbp", "vcasc"])
@pytest.mark.parametrize("volts", [-0.01, 1.09])
def test_bias_outside_supply(tmp_path, capsys, mode, column, volts):
    folder = case(tmp_path, mode)
    edit(folder / TABLE[mode], column, lambda value: volts, rows=[10])
    fails(mode, folder, capsys, f"bias check: {column} is {volts} V at sample 10")


@pytest.mark.parametrize("mode", ["static", "settle"])
@pytest.mark.parametrize("column", ["vbp", "vcasc"])
def test_bias_of_held_point(tmp_path, capsys, mode, column):
    folder = case(tmp_path, mode)
    edit_held(folder / "held.txt", None, column, lambda value: -0.01)
    fails(mode, folder, capsys, f"bias check: {column} is -0.01 V")


@pytest.mark.parametrize("mode", FILES)
@pytest.mark.parametrize("factor, passes", [(1.19, True), (1.21, False), (0.81, True), (0.79, False)])
def test_lsb_off(tmp_path, capsys, mode, factor, passes):
    folder = case(tmp_path, mode)
    scale(folder, mode, factor)
    if passes:
        assert post(mode, folder, capsys)[0] == 0
    else:
        fails(mode, folder, capsys, "more than 20 % off 250 nA")


def test_faults_listed_together(tmp_path, capsys):
    folder = case(tmp_path, "static")
    edit_held(folder / "held.txt", 32, "iout", lambda value: value + 0.02 * LSB)
    edit(folder / "static.dat", "vbp", lambda value: 1.09, rows=[3])
    errors = fails("static", folder, capsys, "LSB apart")
    assert len(errors) == 2 and "vbp is 1.09 V" in errors[1]


# ----------------------------------------------------------------------------
# Faults of one bench
# ----------------------------------------------------------------------------

def code_rows(folder, code):
    """Rows of static.dat inside the hold of one code of the case, counted from 0."""
    lines = (folder / "static.dat").read_text().splitlines()[1:]
    times = [float(line.split()[0]) for line in lines]
    return [row for row, time in enumerate(times) if code * HOLD <= time < (code + 1) * HOLD]


def test_static_worst_settling_in_either_order(tmp_path, capsys):
    # Case: code 40 leaves the 0.01 LSB band at 10 ns, every other code at 6 ns.
    # Code 8 still 0.03 LSB high at 8 ns and settled at 25 ns leaves at
    # 8 + 17 * 2 / 3 = 19.33 ns, so code 8 is now the slower.
    folder = case(tmp_path, "static")
    edit(folder / "static.dat", "iout", lambda value: I0 + 8 * LSB + 0.03 * LSB, rows=[code_rows(folder, 8)[3]])
    code, figures, _ = post("static", folder, capsys)
    assert code == 0 and figures["code_settle_ns"] == pytest.approx(8 + 17 * 2 / 3, rel=1e-9)


@pytest.mark.parametrize("over, passes", [(0.0099, True), (0.0101, False)])
def test_static_code_not_settled(tmp_path, capsys, over, passes):
    # Code 20 off by over at 25 ns, half the hold before its sample at 49 ns
    folder = case(tmp_path, "static")
    edit(folder / "static.dat", "iout", lambda value: I0 + 20 * LSB + over * LSB, rows=[code_rows(folder, 20)[4]])
    if passes:
        code, figures, _ = post("static", folder, capsys)
        assert code == 0 and figures["code_settle_ns"] == pytest.approx(10, rel=1e-9)
    else:
        fails("static", folder, capsys, "code 20 not settled to 0.01 LSB within its hold")


def test_static_swapped_lines_fail(tmp_path, capsys):
    """t3 and t4 read in each other's place: the post names the code and line, and gives no DNL."""
    folder = case(tmp_path, "static")
    path = folder / "static.dat"
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace(" t3 ", " t_ ").replace(" t4 ", " t3 ").replace(" t_ ", " t4 ")
    path.write_text("\n".join(lines) + "\n")
    errors = fails("static", folder, capsys, "decoder: code 24: line t3 is 0, the model gives 1")
    assert len(errors) == 16
    assert not (folder / "linearity.dat").exists()


def test_static_counter_fault(tmp_path, capsys):
    folder = case(tmp_path, "static")
    edit(folder / "static.dat", "c0", lambda value: 0.0, rows=code_rows(folder, 5))
    fails("static", folder, capsys, "step 5 at 2.99e-07 s: the counter reads code 4, not 5")


@pytest.mark.parametrize("volts, passes", [(0.107, True), (0.109, False), (0.973, True), (0.971, False)])
def test_static_line_between_rails(tmp_path, capsys, volts, passes):
    # b1 at the sample of code 9 (low) or code 10 (high), rail slack 0.108 V
    folder = case(tmp_path, "static")
    code = 9 if volts < 0.5 else 10
    edit(folder / "static.dat", "b1", lambda value: volts, rows=[code_rows(folder, code)[-1]])
    if passes:
        assert post("static", folder, capsys)[0] == 0
    else:
        fails("static", folder, capsys, f"step {code} at {((code + 1) * 50 - 1) * 1e-9:.6g} s: b1 is {volts:g} V, "
                                        "neither low nor high")


@pytest.mark.parametrize("text, words", [
    ("hold 5e-08 codes 63\n", "the sweep runs 63 codes, not 64"),
    ("hold -5e-08 codes 64\n", "hold is -5e-08 s, not positive"),
    ("hold 5e-O8 codes 64\n", "hold is '5e-O8', not a number"),
    ("hold 5e-08\n", "not one line 'hold H codes N'"),
    ("hold 5e-08 codes 64\nhold 5e-08 codes 64\n", "not one line 'hold H codes N'"),
    ("\n", "not one line 'hold H codes N'"),
])
def test_static_sweep_file(tmp_path, capsys, text, words):
    folder = case(tmp_path, "static")
    (folder / "sweep.txt").write_text(text)
    fails("static", folder, capsys, words)


def test_static_waveform_cut_short(tmp_path, capsys):
    folder = case(tmp_path, "static")
    path = folder / "static.dat"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    fails("static", folder, capsys, "not over 64 holds of 5e-08 s")

    folder = case(tmp_path / "order", "static")
    lines = (folder / "static.dat").read_text().splitlines()
    lines[3], lines[4] = lines[4], lines[3]
    (folder / "static.dat").write_text("\n".join(lines) + "\n")
    fails("static", folder, capsys, "time does not rise at row 4")


@pytest.mark.parametrize("text, words", [
    ("code 31 iout 7.75e-06 vbp 0.62 vcasc 0.31\n", "holds codes 31, not 32"),
    ("code 32 iout 7.75e-06 vbp 0.62\n", "not 'code C iout A vbp V vcasc V'"),
    ("code 32 iout 7.75e-06 vbp 0.62 vbp 0.31\n", "not 'code C iout A vbp V vcasc V'"),
    ("code 32 iout 7.75e-06 vbp 0.62 vcasc 0.31\ncode 32 iout 7.75e-06 vbp 0.62 vcasc 0.31\n", "code 32 a second time"),
    ("code 31.5 iout 7.75e-06 vbp 0.62 vcasc 0.31\n", "code is 31.5, not a code"),
    ("code 32 iout 7.75e-O6 vbp 0.62 vcasc 0.31\n", "iout is '7.75e-O6', not a number"),
    ("\n", "holds no operating point"),
])
def test_static_held_file(tmp_path, capsys, text, words):
    folder = case(tmp_path, "static")
    (folder / "held.txt").write_text(text)
    fails("static", folder, capsys, words)


def test_static_falling_end_points(tmp_path, capsys):
    folder = case(tmp_path, "static")
    edit(folder / "static.dat", "iout", lambda value: 0.0, rows=code_rows(folder, 63))
    fails("static", folder, capsys, "end-point LSB")


@pytest.mark.parametrize("row, volts, words", [
    (0, 0.3 + 0.5e-6, None), (0, 0.3 + 2e-6, "sweep runs from"), (0, 0.3 - 2e-6, "sweep runs from"),
    (48, 0.78 - 0.5e-6, None), (48, 0.78 - 2e-6, "sweep runs from"), (48, 0.78 + 2e-6, "sweep runs from"),
    (24, 0.54 + 0.5e-6, None), (24, 0.54 + 2e-6, "no point at vdd/2"),
])
def test_compliance_sweep_points(tmp_path, capsys, row, volts, words):
    folder = case(tmp_path, "compliance")
    edit(folder / "compliance.dat", "v-sweep", lambda value: volts, rows=[row])
    if words is None:
        assert post("compliance", folder, capsys)[0] == 0
    else:
        fails("compliance", folder, capsys, words)


def test_compliance_supply_moves_the_ends(tmp_path, capsys):
    fails("compliance", case(tmp_path, "compliance"), capsys, "not from 0.3 V to vdd - 0.3 V = 0.9 V",
          SIGNOFF_VDD="1.2")


def test_compliance_no_middle_point(tmp_path, capsys):
    folder = case(tmp_path, "compliance")
    lines = (folder / "compliance.dat").read_text().splitlines()
    del lines[25]
    (folder / "compliance.dat").write_text("\n".join(lines) + "\n")
    fails("compliance", folder, capsys, "no point at vdd/2 = 0.54 V")


def test_compliance_not_rising(tmp_path, capsys):
    folder = case(tmp_path, "compliance")
    edit(folder / "compliance.dat", "v-sweep", lambda value: 0.4, rows=[12])
    fails("compliance", folder, capsys, "sweep does not rise at row 13")


def test_settle_segment_end(tmp_path, capsys):
    # Last sample of the code 63 segment 0.0101 LSB off its operating point
    folder = case(tmp_path, "settle")
    edit(folder / "settle.dat", "iout", lambda value: value + 0.0101 * LSB, rows=[22])
    fails("settle", folder, capsys, "code 63 from 6e-06 s ends at")

    # Last sample of the code 0 segment low, at the start of the 0 to 63 step
    folder = case(tmp_path / "zero", "settle")
    edit(folder / "settle.dat", "iout", lambda value: value - 0.0101 * LSB, rows=[15])
    errors = fails("settle", folder, capsys, "code 0 from 4e-06 s ends at")
    assert len(errors) == 1


def test_settle_late_exit(tmp_path, capsys):
    # Glitch of 2 LSB at 7.5 us in the 0 to 63 segment, 0.5 us before its end
    folder = case(tmp_path, "settle")
    edit(folder / "settle.dat", "iout", lambda value: value + 2 * LSB, rows=[21])
    fails("settle", folder, capsys, "step from code 0 to 63 at 6e-06 s: last exit")


@pytest.mark.parametrize("text, words", [
    ("at 0 code 31\nat 2e-06 code 32\nat 4e-06 code 63\nat 6e-06 code 0\nend 8e-06\n", "no step from code 0 to 63"),
    ("at 0 code 32\nat 2e-06 code 31\nat 4e-06 code 0\nat 6e-06 code 63\nend 8e-06\n", "no step from code 31 to 32"),
    ("at 1e-09 code 31\nat 2e-06 code 32\nat 4e-06 code 0\nat 6e-06 code 63\nend 8e-06\n", "not at 0"),
    ("at 0 code 31\nat 4e-06 code 32\nat 4e-06 code 0\nat 6e-06 code 63\nend 8e-06\n", "does not follow 4e-06 s"),
    ("at 0 code 31\nat 2e-06 code 32\nat 4e-06 code 0\nat 6e-06 code 63\n", "has no end line"),
    ("at 0 code 31\nat 2e-06 code 32\nend 8e-06\nat 6e-06 code 63\n", "follows the end line"),
    ("at 0 code 31\nat 2e-06 code 32\nat 4e-06 code 0\nat 6e-06 code 63\nend 6e-06\n", "end at 6e-06 s does not follow"),
    ("at 0 code 31\nat 2e-06 code 33\nat 4e-06 code 0\nat 6e-06 code 63\nend 8e-06\n", "code 33 at 2e-06 s has no operating point"),
    ("at 0 code 31\nat 2e-06 code 32\nat 4e-06 code 0\nat 6e-06 code 63\nend 9e-06\n", "before the schedule's end"),
    ("at 0 code 31\nat 2e-06 code 32\nat 4e-06 code 0\nat 6e-06 code 63\nstop 8e-06\n", "not 'at T code C' or 'end T'"),
])
def test_settle_schedule(tmp_path, capsys, text, words):
    folder = case(tmp_path, "settle")
    (folder / "schedule.txt").write_text(text)
    fails("settle", folder, capsys, words)


def test_settle_held_codes(tmp_path, capsys):
    folder = case(tmp_path, "settle")
    path = folder / "held.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:3]) + "\n")
    fails("settle", folder, capsys, "holds codes 0, 31, 32, not 0, 31, 32, 63")


def test_settle_time_not_rising(tmp_path, capsys):
    folder = case(tmp_path, "settle")
    edit(folder / "settle.dat", "time", lambda value: 0.5e-6, rows=[2])
    fails("settle", folder, capsys, "time does not rise at row 3")


def test_usage(capsys):
    assert main([], {}) == 2
    assert main(["ac"], {}) == 2
    assert "usage" in capsys.readouterr().err
