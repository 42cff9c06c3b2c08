# ============================================================================
# settle.py    Post of the dac6 settle bench
# ============================================================================

from ..linearity import LinearityError, settle_time
from . import bias
from .reading import (FULL_CODE, HELD_LIMIT_LSB, TIME_SLACK, PostError, environment_number, held_codes, read_held,
                      read_schedule, read_table, rising)

SETTLE_STEPS = ((31, 32), (0, 63))
WINDOW       = 1e-6      # s, observed after the last exit from the band


def post(folder, environ):
    """Figures and faults of the settle bench."""
    vdd = environment_number(environ, "VDD")
    path = folder / "settle.dat"
    table = read_table(path, "time", ("iout", "vbp", "vcasc"))
    held = read_held(folder / "held.txt")
    held_codes(held, folder / "held.txt", {code for step in SETTLE_STEPS for code in step})
    steps, end = read_schedule(folder / "schedule.txt")
    times, iout = table["time"], table["iout"]

    rising(path, times, "time", "s")
    if times[-1] < end - TIME_SLACK:
        raise PostError(f"{path} ends at {times[-1]!r} s, before the schedule's end at {end!r} s")
    for time, code in steps:
        if code not in held:
            raise PostError(f"{folder / 'schedule.txt'}: code {code} at {time!r} s has no operating point in held.txt")
    for before, after in SETTLE_STEPS:
        if not any(steps[n - 1][1] == before and steps[n][1] == after for n in range(1, len(steps))):
            raise PostError(f"{folder / 'schedule.txt'} has no step from code {before} to {after}")

    lsb = (held[FULL_CODE]["iout"] - held[0]["iout"]) / FULL_CODE
    faults = bias.faults(table["vbp"] + [point["vbp"] for point in held.values()],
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
