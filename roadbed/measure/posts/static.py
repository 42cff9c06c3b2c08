# ============================================================================
# static.py    Post of the dac6 static sweep
# ============================================================================

import numpy as np

from .. import decoder
from ..linearity import LinearityError, linearity, settle_time
from . import bias
from .reading import (CODES, HELD_LIMIT_LSB, TIME_SLACK, PostError, environment_number, held_codes, read_held,
                      read_sweep, read_table, rising)

STATIC_CODE   = 32
CODE_BITS     = ("c5", "c4", "c3", "c2", "c1", "c0")
SAMPLE_GUARD  = 1e-9      # s, sample this far before the next clock edge
SETTLE_WINDOW = 0.5       # of a hold, observed inside the band
RAIL_SLACK    = 0.1       # of vdd, a line read back at a sample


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


def post(folder, environ):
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
    held_codes(held, folder / "held.txt", [STATIC_CODE])

    rising(path, table["time"], "time", "s")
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
    faults += bias.faults(table["vbp"] + [point["vbp"]], table["vcasc"] + [point["vcasc"]], vdd, result.lsb)

    figures = [("dnl_max_lsb", result.dnl_max), ("inl_max_lsb", result.inl_max),
               ("monotonic", result.monotonic), ("dnl_ok", result.dnl_ok), ("inl_ok", result.inl_ok),
               ("lsb_na", result.lsb * 1e9), ("code_settle_ns", max(settled) * 1e9 if settled else 0.0)]
    return figures, faults
