# ============================================================================
# linearity.py    DAC linearity, settling and bias figures
# ============================================================================

import math
from dataclasses import dataclass

from ..errors import RoadbedError


class LinearityError(RoadbedError):
    """Figures that cannot be computed or a bias that fails; the message names the value."""


@dataclass
class Linearity:
    lsb: float
    dnl: list           # dnl[0] is 0, code 0 has no step below it
    inl: list
    dnl_max: float
    dnl_code: int
    inl_max: float
    inl_code: int
    monotonic: int
    dnl_ok: int
    inl_ok: int


def _finite(name, values):
    try:
        numbers = [float(value) for value in values]
    except (TypeError, ValueError):
        raise LinearityError(f"{name} must be numbers, not {values!r}") from None
    for index, value in enumerate(numbers):
        if not math.isfinite(value):
            raise LinearityError(f"{name}[{index}] is {value}, not a finite number")
    return numbers


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise LinearityError(f"{name} must be a number, not {value!r}") from None
    if not math.isfinite(number):
        raise LinearityError(f"{name} is {value!r}, not a finite number")
    return number


def _limit(name, value):
    number = _number(name, value)
    if number <= 0:
        raise LinearityError(f"{name} must be positive, not {value!r}")
    return number


def _worst(errors, first):
    """Largest magnitude and its code; the lower code wins a tie."""
    code = max(range(first, len(errors)), key=lambda c: (abs(errors[c]), -c))
    return abs(errors[code]), code


# ----------------------------------------------------------------------------
# Static linearity
# ----------------------------------------------------------------------------

def linearity(currents, dnl_limit, inl_limit, step_lsb):
    """DNL, INL, worst codes and pass flags of the currents of codes 0 to N - 1, end-point LSB."""
    dnl_limit = _limit("dnl_limit", dnl_limit)
    inl_limit = _limit("inl_limit", inl_limit)
    step_lsb = _limit("step_lsb", step_lsb)
    currents = _finite("currents", currents)
    count = len(currents)
    if count < 2 or count & (count - 1):
        raise LinearityError(f"{count} currents given, not a power of two of at least 2")

    lsb = (currents[-1] - currents[0]) / (count - 1)
    if not lsb > 0:
        raise LinearityError(f"end-point LSB is {lsb!r} A, not positive: "
                             f"code {count - 1} gives {currents[-1]!r} A and code 0 {currents[0]!r} A")

    steps = [(currents[c] - currents[c - 1]) / lsb for c in range(1, count)]
    dnl = [0.0] + [step - 1 for step in steps]
    inl = [(currents[c] - currents[0]) / lsb - c for c in range(count)]
    dnl_max, dnl_code = _worst(dnl, 1)
    inl_max, inl_code = _worst(inl, 0)

    # A dead unit still adds a few pA, so a step must exceed step_lsb to count as rising
    monotonic = int(all(step > step_lsb for step in steps))

    return Linearity(lsb, dnl, inl, dnl_max, dnl_code, inl_max, inl_code, monotonic,
                     int(dnl_max <= dnl_limit), int(inl_max <= inl_limit))


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def settle_time(times, values, step_at, final, band, window, end):
    """Time from step_at to the last exit from final +- band within [step_at, end], 0 if it never leaves.

    The last exit is the last crossing of a band edge, after which the
    waveform stays inside. It must leave at least window before end, or the
    step has not been seen to settle and the call raises.
    """
    times = _finite("times", times)
    values = _finite("values", values)
    step_at, final, end = _number("step_at", step_at), _number("final", final), _number("end", end)
    band = _limit("band", band)
    window = _limit("window", window)
    if len(times) != len(values):
        raise LinearityError(f"{len(times)} times but {len(values)} values")
    if len(times) < 2:
        raise LinearityError(f"{len(times)} samples, a waveform needs at least 2")
    for index in range(1, len(times)):
        if not times[index] > times[index - 1]:
            raise LinearityError(f"times do not rise: sample {index} at {times[index]!r} s "
                                 f"follows {times[index - 1]!r} s")
    if not end - step_at > window:
        raise LinearityError(f"segment from {step_at:.6g} s to {end:.6g} s is not longer than the {window:.6g} s window")

    inside = [index for index, time in enumerate(times) if step_at <= time <= end]
    if not any(time >= end - window for time in (times[index] for index in inside)):
        raise LinearityError(f"no sample between {end - window:.6g} s and {end:.6g} s to observe settling")

    outside = [index for index in inside if abs(values[index] - final) > band]
    if not outside:
        return 0.0
    last = outside[-1]
    if last == inside[-1]:
        raise LinearityError(f"waveform is {values[last]:.6g} at {times[last]:.6g} s, still outside "
                             f"{final:.6g} +- {band:.6g} at the end of the segment")

    # Band edge crossed between the last sample outside and the next one
    edge = final + band if values[last] > final else final - band
    t0, t1, v0, v1 = times[last], times[last + 1], values[last], values[last + 1]
    exit_at = t0 + (edge - v0) / (v1 - v0) * (t1 - t0)
    if exit_at > end - window:
        raise LinearityError(f"last exit from {final:.6g} +- {band:.6g} at {exit_at:.6g} s leaves less than "
                             f"the {window:.6g} s window before {end:.6g} s, so settling is not seen")
    return exit_at - step_at


# ----------------------------------------------------------------------------
# Bias
# ----------------------------------------------------------------------------

def check_bias(vbp, vcasc, vdd, lsb, nominal=250e-9, tolerance=0.2):
    """Raises when a vbp or vcasc sample leaves 0 V to vdd or the LSB is more than tolerance off nominal."""
    vdd = _limit("vdd", vdd)
    nominal = _limit("nominal", nominal)
    tolerance = _limit("tolerance", tolerance)
    for name, samples in (("vbp", vbp), ("vcasc", vcasc)):
        samples = _finite(name, samples)
        if not samples:
            raise LinearityError(f"no {name} samples to check")
        for index, value in enumerate(samples):
            if not 0 <= value <= vdd:
                raise LinearityError(f"{name} is {value!r} V at sample {index}, outside 0 V to vdd {vdd!r} V")

    lsb = _number("lsb", lsb)
    if not abs(lsb / nominal - 1) <= tolerance:
        raise LinearityError(f"LSB is {lsb * 1e9:.4g} nA, more than {tolerance * 100:g} % off "
                             f"{nominal * 1e9:g} nA")
