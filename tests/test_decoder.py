# ============================================================================
# test_decoder.py    Decoder RTL in Icarus against the numpy model
# ============================================================================

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from roadbed.measure import decoder
from roadbed.measure.decoder import DecoderError

ROOT   = Path(__file__).resolve().parent.parent
RTL    = ROOT / "rtl" / "thermometer_decoder.v"
BENCH  = ROOT / "benches" / "thermometer_decoder_tb.v"
FAULTS = ROOT / "tests" / "faults"


def copy_rtl(tmp_path, patch=None):
    """The RTL in a folder of its own, with a fault patch applied when one is named."""
    (tmp_path / "rtl").mkdir(parents=True)
    shutil.copy(RTL, tmp_path / "rtl")
    if patch:
        subprocess.run(["patch", "-s", "-p1", "-i", str(FAULTS / patch)], cwd=tmp_path, check=True)
    return tmp_path / "rtl" / "thermometer_decoder.v"


@pytest.fixture(scope="module")
def output():
    return decoder.run_icarus(RTL, BENCH)


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("code, lines", [
    (0,  "0000000 000"),
    (7,  "0000000 111"),
    (8,  "1000000 000"),
    (29, "1110000 101"),
    (32, "1111000 000"),
    (63, "1111111 111"),
])
def test_model_by_hand(code, lines):
    expected = [int(bit) for bit in lines.replace(" ", "")]
    assert decoder.model([code]).tolist() == [expected]


def test_model_counts():
    """Each thermometer line is high at 8 k codes, each binary line at half of them."""
    lines = decoder.model(np.arange(64))
    assert lines[:, :7].sum(axis=0).tolist() == [56, 48, 40, 32, 24, 16, 8]
    assert lines[:, 7:].sum(axis=0).tolist() == [32, 32, 32]


@pytest.mark.parametrize("codes", [[64], [-1], [1.5], [[1, 2]]])
def test_model_refuses(codes):
    with pytest.raises(DecoderError):
        decoder.model(np.array(codes))


# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------

def test_rtl_meets_model(output):
    codes, lines = decoder.read_icarus(output)
    assert codes.tolist() == list(range(64))
    assert decoder.mismatches(codes, lines) == []
    assert decoder.check_icarus(RTL, BENCH) == 64


def test_swapped_lines_fail(tmp_path):
    rtl = copy_rtl(tmp_path, "decoder_lines_swapped.patch")
    with pytest.raises(DecoderError, match="code 24: line t3 is 0, the model gives 1") as fault:
        decoder.check_icarus(rtl, BENCH)
    assert "at 16 lines" in str(fault.value)
    assert decoder.main(["--rtl", str(rtl), "--bench", str(BENCH)]) == 1


def test_missing_rtl_fails(tmp_path):
    with pytest.raises(DecoderError, match="missing"):
        decoder.check_icarus(tmp_path / "thermometer_decoder.v", BENCH)


def test_compile_error_fails(tmp_path):
    rtl = copy_rtl(tmp_path)
    rtl.write_text(rtl.read_text().replace("assign t5 = major >= 3'd5;", "assign t5 = major >= ;"))
    with pytest.raises(DecoderError, match="iverilog failed"):
        decoder.check_icarus(rtl, BENCH)


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(DecoderError, match="iverilog is not on the PATH"):
        decoder.run_icarus(RTL, BENCH)


# ----------------------------------------------------------------------------
# Reading the output
# ----------------------------------------------------------------------------

def test_truncated_output_fails(output):
    lines = output.splitlines()
    with pytest.raises(DecoderError, match="no end line after 40 codes"):
        decoder.read_icarus("\n".join(lines[:40]))
    with pytest.raises(DecoderError, match="not 'code C"):
        decoder.read_icarus("\n".join(lines[:40] + [lines[40][:20]]))


@pytest.mark.parametrize("change, words", [
    (lambda lines: lines[:5] + lines[6:], "holds code 6, not 5"),
    (lambda lines: [lines[1]] + lines, "holds code 1, not 0"),
    (lambda lines: [line.replace("b1 1", "b1 x") for line in lines], "b1 not 0 or 1"),
    (lambda lines: [line.replace("end 64", "end 63") for line in lines], "ends at 63, not 64"),
    (lambda lines: lines + ["code 64 t1 1"], "follows the end line"),
])
def test_garbled_output_fails(output, change, words):
    with pytest.raises(DecoderError, match=words):
        decoder.read_icarus("\n".join(change(output.splitlines())))


def test_mismatches_name_code_and_line():
    codes = np.arange(8, 10)
    lines = decoder.model(codes)
    lines[1, 9] = 0
    assert decoder.mismatches(codes, lines) == ["code 9: line b0 is 0, the model gives 1"]
    with pytest.raises(DecoderError, match="10 lines"):
        decoder.mismatches(codes, lines[:, :9])
