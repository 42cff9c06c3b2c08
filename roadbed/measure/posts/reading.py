# ============================================================================
# reading.py    Bench output files and environment of the posts
# ============================================================================

import math
import re

from ...errors import RoadbedError

CODES          = 64
FULL_CODE      = CODES - 1
HELD_KEYS      = ("code", "iout", "vbp", "vcasc")
HELD_LIMIT_LSB = 0.01      # transient or sweep against the operating point
CODE_SLACK     = 1e-6      # a code is a whole number within this
TIME_SLACK     = 1e-12     # s, wrdata writes 11 digits

NUMBER   = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
INFINITE = re.compile(r"[-+]?(?:nan|inf|infinity)", re.I)


class PostError(RoadbedError):
    """A bench output that cannot be read; the message names the file and the fault."""


# ----------------------------------------------------------------------------
# Numbers and environment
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


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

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


# ----------------------------------------------------------------------------
# Checks on what was read
# ----------------------------------------------------------------------------

def held_codes(held, path, codes):
    if sorted(held) != sorted(codes):
        raise PostError(f"{path} holds codes {', '.join(map(str, sorted(held)))}, "
                        f"not {', '.join(map(str, sorted(codes)))}")


def rising(path, values, name, unit):
    for row in range(1, len(values)):
        if not values[row] > values[row - 1]:
            raise PostError(f"{path}: {name} does not rise at row {row + 1}, "
                            f"{values[row]!r} {unit} after {values[row - 1]!r} {unit}")
