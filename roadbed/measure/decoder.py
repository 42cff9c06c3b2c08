# ============================================================================
# decoder.py    Thermometer decoder model and its Icarus comparison
# ============================================================================

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from ..errors import RoadbedError

CODES = 64
LINES = ("t1", "t2", "t3", "t4", "t5", "t6", "t7", "b2", "b1", "b0")
RTL   = Path("rtl/thermometer_decoder.v")
BENCH = Path("benches/thermometer_decoder_tb.v")
TOOLS = ("iverilog", "vvp")

ROW = re.compile(r"code (\d+)" + "".join(rf" {line} ([01xzXZ])" for line in LINES))
END = re.compile(r"end (\d+)")
FIN = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")


class DecoderError(RoadbedError):
    """A decoder output that differs from the model or cannot be read."""


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def model(codes):
    """Lines in the order of LINES, one row a code, as 0 and 1."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or not np.issubdtype(codes.dtype, np.integer):
        raise DecoderError(f"codes must be a list of whole numbers, not {codes!r}")
    if codes.size and (codes.min() < 0 or codes.max() >= CODES):
        raise DecoderError(f"codes run from 0 to {CODES - 1}; got {codes.min()} to {codes.max()}")
    major = codes >> 3
    unary = major[:, None] >= np.arange(1, 8)[None, :]
    binary = (codes[:, None] >> np.array([2, 1, 0])[None, :]) & 1
    return np.hstack([unary.astype(int), binary.astype(int)])


def mismatches(codes, lines):
    """One sentence for each line that differs from the model, in code order."""
    codes = np.asarray(codes)
    lines = np.asarray(lines)
    if lines.shape != (len(codes), len(LINES)):
        raise DecoderError(f"{lines.shape[0] if lines.ndim else 0} rows of lines for {len(codes)} codes, "
                           f"each needs {len(LINES)} lines")
    expected = model(codes)
    found = []
    for row, column in zip(*np.nonzero(lines != expected)):
        found.append(f"code {codes[row]}: line {LINES[column]} is {lines[row, column]}, "
                     f"the model gives {expected[row, column]}")
    return found


# ----------------------------------------------------------------------------
# Icarus output
# ----------------------------------------------------------------------------

def read_icarus(text):
    """Codes and lines of the testbench's output, which must hold 0 to 63 in order and its end line."""
    codes, lines, end = [], [], None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if FIN.fullmatch(line):
            continue
        if end is not None:
            raise DecoderError(f"output line {number} follows the end line: {line!r}")
        row, last = ROW.fullmatch(line), END.fullmatch(line)
        if row:
            values = row.groups()[1:]
            unknown = [name for name, value in zip(LINES, values) if value not in "01"]
            if unknown:
                raise DecoderError(f"output line {number}: {', '.join(unknown)} not 0 or 1 in {line!r}")
            code = int(row.group(1))
            if code != len(codes):
                raise DecoderError(f"output line {number} holds code {code}, not {len(codes)}")
            codes.append(code)
            lines.append([int(value) for value in values])
        elif last:
            end = int(last.group(1))
        else:
            raise DecoderError(f"output line {number} is {line!r}, not 'code C t1 v ... b0 v' or 'end N'")
    if end is None:
        raise DecoderError(f"output has no end line after {len(codes)} codes, so the run did not finish")
    if end != CODES or len(codes) != CODES:
        raise DecoderError(f"output holds {len(codes)} codes and ends at {end}, not {CODES}")
    return np.array(codes), np.array(lines)


def run_icarus(rtl=RTL, bench=BENCH, folder=None):
    """Compiles the RTL with its testbench, runs it, and returns the output text."""
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise DecoderError(f"{tool} is not on the PATH; install Icarus Verilog")
    for path in (rtl, bench):
        if not Path(path).is_file():
            raise DecoderError(f"{path} is missing")
    with tempfile.TemporaryDirectory(dir=folder) as work:
        image = Path(work) / "decoder.vvp"
        compiled = subprocess.run(["iverilog", "-g2005", "-Wall", "-o", str(image), str(bench), str(rtl)],
                                  capture_output=True, text=True)
        if compiled.returncode or not image.is_file():
            raise DecoderError(f"iverilog failed on {rtl}: {compiled.stderr.strip() or compiled.stdout.strip()}")
        ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
        if ran.returncode:
            raise DecoderError(f"vvp exited with {ran.returncode}: {ran.stderr.strip()}")
        return ran.stdout


def check_icarus(rtl=RTL, bench=BENCH):
    """Lines of the RTL at all 64 codes against the model; raises with every mismatch."""
    codes, lines = read_icarus(run_icarus(rtl, bench))
    found = mismatches(codes, lines)
    if found:
        raise DecoderError(f"{rtl} differs from the model at {len(found)} lines: " + "; ".join(found))
    return len(codes)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m roadbed.measure.decoder",
                                     description="Runs the decoder RTL in Icarus and compares it with the model.")
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--bench", type=Path, default=BENCH)
    args = parser.parse_args(argv)
    try:
        codes = check_icarus(args.rtl, args.bench)
    except DecoderError as fault:
        print(f"decoder: {fault}", file=sys.stderr)
        return 1
    print(f"decoder: {args.rtl} meets the model on all {len(LINES)} lines at {codes} codes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
