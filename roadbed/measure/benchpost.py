# ============================================================================
# benchpost.py    Post scripts of the dac6 testbenches
# ============================================================================

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import decoder
from ..errors import RoadbedError
from .linearity import LinearityError, check_bias, linearity, settle_time

CODES          = 64
FULL_CODE      = CODES - 1
STATIC_CODE    = 32
CODE_BITS      = ("c5", "c4", "c3", "c2", "c1", "c0")
SAMPLE_GUARD   = 1e-9      # s, sample this far before the next clock edge
SETTLE_WINDOW  = 0.5       # of a hold, observed inside the band
RAIL_SLACK     = 0.1       # of vdd, a line read back at a sample
SETTLE_STEPS   = ((31, 32), (0, 63))
HELD_LIMIT_LSB = 0.01      # transient or sweep against the operating point
WINDOW         = 1e-6      # s, observed after the last exit from the band
EDGE_V         = 0.3       # compliance sweep starts here and ends this far below vdd
CODE_SLACK     = 1e-6      # a code is a whole number within this
VOLT_SLACK     = 1e-6      # V, sweep end points and vdd/2
TIME_SLACK     = 1e-12     # s, wrdata writes 11 digits
HELD_KEYS      = ("code", "iout", "vbp", "vcasc")
USAGE          = "usage: python3 -m roadbed.measure.benchpost static|compliance|settle"

NUMBER   = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
INFINITE = re.compile(r"[-+]?(?:nan|inf|infinity)", re.I)


class PostError(RoadbedError):
    """A bench output that cannot be read; the message names the file and the fault."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def _number(word, where):
    if INFINITE.fullmatch(word):
        raise PostError(f"{where} is {word}, not a finite number")
    if not NUMBER.fullmatch(word):
        raise PostError(f"{where} is {word!r}, not a number")
    value = float(word)
    if not math.isfinite(value):
        raise PostError(f"{where} is {word}, not a finite number")
    return value


def _code(value, where):
    code = round(value)
    if abs(value - code) > CODE_SLACK or not 0 <= code <= FULL_CODE:
        raise PostError(f"{where} is {value!r}, not a code from 0 to {FULL_CODE}")
    return code


def environment(environ, name):
    key = f"SIGNOFF_{name}"
    if key not in environ:
        raise PostError(f"environment variable {key} is not set")
    return environ[key]


def environment_number(environ, name):
    return _number(environment(environ, name).strip(), f"environment variable SIGNOFF_{name}")


def _lines(path):
    if not path.is_file():
        raise PostError(f"{path} is missing")
    try:
        return path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as fault:
        raise PostError(f"{path} cannot be read: {fault}") from None


def read_table(path, scale, columns):
    """Columns of a wrdata file, by name: the scale first, then the named columns."""
    lines = [(number, line.split()) for number, line in enumerate(_lines(path), 1) if line.strip()]
    if not lines:
        raise PostError(f"{path} is empty")
    _, header = lines[0]
    if header[0] != scale:
        raise PostError(f"{path}: first column is {header[0]!r}, not the scale {scale!r}")
    for name in header:
        if header.count(name) > 1:
            raise PostError(f"{path}: column {name!r} appears {header.count(name)} times")
    for name in columns:
        if name not in header:
            raise PostError(f"{path} has no column {name!r}; it holds {' '.join(header)}")
    if len(lines) < 2:
        raise PostError(f"{path} has a header but no rows")

    table = {name: [] for name in header}
    for number, words in lines[1:]:
        if len(words) != len(header):
            raise PostError(f"{path}, line {number}: {len(words)} values under {len(header)} columns")
        for name, word in zip(header, words):
            table[name].append(_number(word, f"{path}, line {number}, column {name}"))
    return {name: table[name] for name in (scale, *columns)}


def read_held(path):
    """Operating points of a held-point file, by code."""
    held = {}
    for number, line in enumerate(_lines(path), 1):
        words = line.split()
        if not words:
            continue
        where = f"{path}, line {number}"
        keys = words[0::2]
        if len(words) % 2 or sorted(keys) != sorted(HELD_KEYS):
            raise PostError(f"{where} is {line.strip()!r}, not 'code C iout A vbp V vcasc V'")
        point = {key: _number(word, f"{where}, {key}") for key, word in zip(keys, words[1::2])}
        code = _code(point["code"], f"{where}, code")
        if code in held:
            raise PostError(f"{where} holds code {code} a second time")
        held[code] = point
    if not held:
        raise PostError(f"{path} holds no operating point")
    return held


def read_schedule(path):
    """Steps of a schedule file as (time, code) in rising time, and its end time."""
    steps, end = [], None
    for number, line in enumerate(_lines(path), 1):
        words = line.split()
        if not words:
            continue
        where = f"{path}, line {number}"
        if end is not None:
            raise PostError(f"{where} follows the end line")
        if len(words) == 4 and words[0] == "at" and words[2] == "code":
            time = _number(words[1], f"{where}, time")
            code = _code(_number(words[3], f"{where}, code"), f"{where}, code")
            if not steps and time != 0:
                raise PostError(f"{where}: first step is at {time!r} s, not at 0")
            if steps and not time > steps[-1][0]:
                raise PostError(f"{where}: step at {time!r} s does not follow {steps[-1][0]!r} s")
            steps.append((time, code))
        elif len(words) == 2 and words[0] == "end":
            end = _number(words[1], f"{where}, time")
            if not steps or not end > steps[-1][0]:
                raise PostError(f"{where}: end at {end!r} s does not follow a step")
        else:
            raise PostError(f"{where} is {line.strip()!r}, not 'at T code C' or 'end T'")
    if end is None:
        raise PostError(f"{path} has no end line")
    return steps, end


def _held_codes(held, path, codes):
    if sorted(held) != sorted(codes):
        raise PostError(f"{path} holds codes {', '.join(map(str, sorted(held)))}, "
                        f"not {', '.join(map(str, sorted(codes)))}")


def _rising(path, values, name, unit):
    for row in range(1, len(values)):
        if not values[row] > values[row - 1]:
            raise PostError(f"{path}: {name} does not rise at row {row + 1}, "
                            f"{values[row]!r} {unit} after {values[row - 1]!r} {unit}")


def _bias(faults, vbp, vcasc, vdd, lsb):
    try:
        check_bias(vbp, vcasc, vdd, lsb)
    except LinearityError as fault:
        faults.append(f"bias check: {fault}")


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def read_sweep(path):
    """Hold time of each code in the static sweep, from 'hold H codes N'."""
    lines = [line for line in _lines(path) if line.strip()]
    words = lines[0].split() if len(lines) == 1 else []
    if len(words) != 4 or words[0] != "hold" or words[2] != "codes":
        raise PostError(f"{path} holds {lines!r}, not one line 'hold H codes N'")
    hold = _number(words[1], f"{path}, hold")
    codes = _number(words[3], f"{path}, codes")
    if not hold > 0:
        raise PostError(f"{path}: hold is {hold!r} s, not positive")
    if codes != CODES:
        raise PostError(f"{path}: the sweep runs {words[3]} codes, not {CODES}")
    return hold


def _levels(name, values, times, vdd):
    """Logic levels of one bridged line at the sample times; a line between the rails is a fault."""
    high = values > vdd * (1 - RAIL_SLACK)
    low = values < vdd * RAIL_SLACK
    between = np.nonzero(~(high | low))[0]
    if between.size:
        step = between[0]
        raise PostError(f"step {step} at {times[step]:.6g} s: {name} is {values[step]:.6g} V, neither low nor high, "
                        f"so the sample does not fall inside the hold")
    return high.astype(int)


def static(folder, environ):
    """Figures and faults of the static sweep, with linearity.dat written for the datasheet."""
    vdd = environment_number(environ, "VDD")
    limits = []
    for name in ("DNL_LIMIT_LSB", "INL_LIMIT_LSB", "MONOTONIC_STEP_LSB"):
        limits.append(environment_number(environ, name))
        if not limits[-1] > 0:
            raise PostError(f"environment variable SIGNOFF_{name} is {limits[-1]!r}, not positive")
    path = folder / "static.dat"
    table = read_table(path, "time", ("iout", "vbp", "vcasc", *CODE_BITS, *decoder.LINES))
    hold = read_sweep(folder / "sweep.txt")
    held = read_held(folder / "held.txt")
    _held_codes(held, folder / "held.txt", [STATIC_CODE])

    _rising(path, table["time"], "time", "s")
    times = np.array(table["time"])

    # Code and lines read back at the end of each hold
    starts = np.arange(CODES) * hold
    samples = starts + hold - SAMPLE_GUARD
    if times[0] > 0 or times[-1] < samples[-1] - TIME_SLACK:
        raise PostError(f"{path} runs from {float(times[0])!r} s to {float(times[-1])!r} s, "
                        f"not over {CODES} holds of {hold!r} s")
    sampled = {name: np.interp(samples, times, table[name]) for name in (*CODE_BITS, *decoder.LINES)}
    bits = [_levels(name, sampled[name], samples, vdd) for name in CODE_BITS]
    codes = sum(bit << (len(CODE_BITS) - 1 - place) for place, bit in enumerate(bits))
    lines = np.stack([_levels(name, sampled[name], samples, vdd) for name in decoder.LINES], axis=1)

    faults = [f"step {step} at {samples[step]:.6g} s: the counter reads code {codes[step]}, not {step}"
              for step in np.nonzero(codes != np.arange(CODES))[0]]
    faults += [f"decoder: {fault}" for fault in decoder.mismatches(np.arange(CODES), lines)]
    if faults:
        return [], faults

    iout = np.interp(samples, times, table["iout"])
    try:
        result = linearity(iout.tolist(), *limits)
    except LinearityError as fault:
        raise PostError(f"linearity of {path}: {fault}") from None

    with open(folder / "linearity.dat", "w") as out:
        out.write(f"{'code':<6}{'iout':<20}{'dnl':<20}{'inl'}\n")
        for code in range(CODES):
            out.write(f"{code:<6d}{iout[code]:<20.10e}{result.dnl[code]:<20.10e}{result.inl[code]:.10e}\n")

    # Each code settled within its hold
    current = np.array(table["iout"])
    settled = []
    for code in range(CODES):
        first = np.searchsorted(times, starts[code], "left")
        last = np.searchsorted(times, samples[code], "right")
        try:
            settled.append(settle_time(times[first:last].tolist(), current[first:last].tolist(), starts[code],
                                       iout[code], HELD_LIMIT_LSB * result.lsb, SETTLE_WINDOW * hold, samples[code]))
        except LinearityError as fault:
            faults.append(f"code {code} not settled to {HELD_LIMIT_LSB} LSB within its hold: {fault}")

    # Held code against its own operating point
    point = held[STATIC_CODE]
    off = (point["iout"] - iout[STATIC_CODE]) / result.lsb
    if abs(off) > HELD_LIMIT_LSB:
        faults.append(f"held code {STATIC_CODE} gives {point['iout']!r} A, the sweep {float(iout[STATIC_CODE])!r} A, "
                      f"{off:+.4f} LSB apart (limit {HELD_LIMIT_LSB} LSB)")
    _bias(faults, table["vbp"] + [point["vbp"]], table["vcasc"] + [point["vcasc"]], vdd, result.lsb)

    figures = [("dnl_max_lsb", result.dnl_max), ("inl_max_lsb", result.inl_max),
               ("monotonic", result.monotonic), ("dnl_ok", result.dnl_ok), ("inl_ok", result.inl_ok),
               ("lsb_na", result.lsb * 1e9), ("code_settle_ns", max(settled) * 1e9 if settled else 0.0)]
    return figures, faults


def compliance(folder, environ):
    """Figures and faults of the compliance bench."""
    vdd = environment_number(environ, "VDD")
    path = folder / "compliance.dat"
    table = read_table(path, "v-sweep", ("iout", "vbp", "vcasc"))
    volts, iout = table["v-sweep"], table["iout"]

    _rising(path, volts, "sweep", "V")
    low, high = EDGE_V, vdd - EDGE_V
    if abs(volts[0] - low) > VOLT_SLACK or abs(volts[-1] - high) > VOLT_SLACK:
        raise PostError(f"{path}: sweep runs from {volts[0]!r} V to {volts[-1]!r} V, "
                        f"not from {low:g} V to vdd - {EDGE_V:g} V = {high:g} V")
    middle = min(range(len(volts)), key=lambda row: abs(volts[row] - vdd / 2))
    if abs(volts[middle] - vdd / 2) > VOLT_SLACK:
        raise PostError(f"{path}: no point at vdd/2 = {vdd / 2:g} V, the nearest is {volts[middle]!r} V")
    reference = iout[middle]
    if not reference > 0:
        raise PostError(f"{path}: iout at vdd/2 is {reference!r} A, not positive")

    faults = []
    _bias(faults, table["vbp"], table["vcasc"], vdd, reference / FULL_CODE)
    deviation = 100 * max(abs(current / reference - 1) for current in iout)
    return [("iout_dev_pct", deviation)], faults


def settle(folder, environ):
    """Figures and faults of the settle bench."""
    vdd = environment_number(environ, "VDD")
    path = folder / "settle.dat"
    table = read_table(path, "time", ("iout", "vbp", "vcasc"))
    held = read_held(folder / "held.txt")
    _held_codes(held, folder / "held.txt", {code for step in SETTLE_STEPS for code in step})
    steps, end = read_schedule(folder / "schedule.txt")
    times, iout = table["time"], table["iout"]

    _rising(path, times, "time", "s")
    if times[-1] < end - TIME_SLACK:
        raise PostError(f"{path} ends at {times[-1]!r} s, before the schedule's end at {end!r} s")
    for time, code in steps:
        if code not in held:
            raise PostError(f"{folder / 'schedule.txt'}: code {code} at {time!r} s has no operating point in held.txt")
    for before, after in SETTLE_STEPS:
        if not any(steps[n - 1][1] == before and steps[n][1] == after for n in range(1, len(steps))):
            raise PostError(f"{folder / 'schedule.txt'} has no step from code {before} to {after}")

    faults = []
    lsb = (held[FULL_CODE]["iout"] - held[0]["iout"]) / FULL_CODE
    _bias(faults, table["vbp"] + [point["vbp"] for point in held.values()],
          table["vcasc"] + [point["vcasc"] for point in held.values()], vdd, lsb)
    if not lsb > 0:
        return [], faults

    # Every segment must end at its operating point, which catches trapezoidal ringing
    ends = [time for time, _ in steps[1:]] + [end]
    settled = []
    for n, ((start, code), stop) in enumerate(zip(steps, ends)):
        rows = [row for row, time in enumerate(times) if time <= stop]
        if not rows:
            raise PostError(f"{path} has no sample at or before {stop!r} s")
        last = rows[-1]
        off = (iout[last] - held[code]["iout"]) / lsb
        if abs(off) > HELD_LIMIT_LSB:
            faults.append(f"code {code} from {start!r} s ends at {iout[last]!r} A at {times[last]!r} s, the operating "
                          f"point gives {held[code]['iout']!r} A, {off:+.4f} LSB apart (limit {HELD_LIMIT_LSB} LSB)")
        if n and (steps[n - 1][1], code) in SETTLE_STEPS:
            try:
                settled.append(settle_time(times, iout, start, held[code]["iout"], lsb, WINDOW, stop))
            except LinearityError as fault:
                faults.append(f"step from code {steps[n - 1][1]} to {code} at {start!r} s: {fault}")

    return ([("settle_ns", max(settled) * 1e9)] if settled else []), faults


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

BENCHES = {"static": static, "compliance": compliance, "settle": settle}


def _figure(value):
    return f"{value:d}" if isinstance(value, int) else f"{value:.10g}"


def main(argv, environ=None):
    """Prints the figures of one bench and returns 0, or prints each fault on stderr and returns 1."""
    environ = os.environ if environ is None else environ
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(USAGE, file=sys.stderr)
        return 2
    mode = argv[0]
    try:
        folder = Path(environment(environ, "DIR"))
        if not folder.is_dir():
            raise PostError(f"run folder {folder} is missing")
        figures, faults = BENCHES[mode](folder, environ)
    except PostError as fault:
        figures, faults = [], [str(fault)]

    # Figures only from a clean run, because the yield summary reads them from post.log
    if faults:
        for fault in faults:
            print(f"benchpost {mode}: {fault}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {_figure(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
