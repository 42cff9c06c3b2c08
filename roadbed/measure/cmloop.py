# ============================================================================
# cmloop.py    Common-mode feedback loop figures from ngspice runs
# ============================================================================

import math
import reprlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..errors import RoadbedError


class LoopError(RoadbedError):
    """A loop result that cannot be read or measured; the message names the fault."""


@dataclass
class LoopFigures:
    dc_gain_db: float           # at the first frequency
    ugf_hz: float               # last downward crossing of 0 dB
    phase_margin_deg: float
    peak_db: float


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def _array(name, values, kind=float):
    """A flat array of finite numbers; a complex one is refused where reals are asked."""
    try:
        array = np.asarray(values)
        if kind is float and np.iscomplexobj(array):
            raise TypeError
        array = array.astype(kind)
    except (TypeError, ValueError):
        kind_name = "real numbers" if kind is float else "numbers"
        raise LoopError(f"{name} must be {kind_name}, not {reprlib.repr(values)}") from None
    if array.ndim != 1:
        raise LoopError(f"{name} must be a flat list of numbers, not of shape {array.shape}")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise LoopError(f"{name}[{bad[0]}] is {array[bad[0]]}, not a finite number")
    return array


def _complex(name, values):
    """Complex numbers of any shape, all finite."""
    try:
        array = np.asarray(values, dtype=complex)
    except (TypeError, ValueError):
        raise LoopError(f"{name} must be numbers, not {reprlib.repr(values)}") from None
    flat = array.ravel()
    bad = np.flatnonzero(~np.isfinite(flat))
    if bad.size:
        raise LoopError(f"{name} element {bad[0]} is {flat[bad[0]]}, not a finite number")
    return array


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise LoopError(f"{name} must be a number, not {reprlib.repr(value)}") from None
    if not math.isfinite(number):
        raise LoopError(f"{name} is {number!r}, not a finite number")
    return number


def _positive(name, value):
    number = _number(name, value)
    if not number > 0:
        raise LoopError(f"{name} must be positive, not {number!r}")
    return number


def _rising(name, values, unit):
    falls = np.flatnonzero(np.diff(values) <= 0)
    if falls.size:
        index = falls[0] + 1
        raise LoopError(f"{name} do not rise: sample {index} at {float(values[index])!r} {unit} "
                        f"follows {float(values[index - 1])!r} {unit}")


def _waveform(times, values, names=("times", "values")):
    times = _array(names[0], times)
    values = _array(names[1], values)
    if len(times) != len(values):
        raise LoopError(f"{len(times)} {names[0]} but {len(values)} {names[1]}")
    if len(times) < 2:
        raise LoopError(f"{len(times)} samples, a waveform needs at least 2")
    _rising(names[0], times, "s")
    return times, values


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def _header(path, words):
    """Column of each vector and its width: a complex vector is named twice, real then imaginary."""
    if not words or words[0] != "frequency":
        raise LoopError(f"{path} line 1: header does not start with frequency, so it is not "
                        f"an ac wrdata file written with wr_singlescale and wr_vecnames")
    vectors = {}
    column = 1
    while column < len(words):
        name = words[column]
        width = 2 if column + 1 < len(words) and words[column + 1] == name else 1
        if name in vectors:
            raise LoopError(f"{path} line 1: vector {name} is written twice")
        vectors[name] = (column, width)
        column += width
    return vectors


def read_ac(path, columns):
    """Frequency and the named complex vectors of an ngspice ac wrdata file.

    The file must be written with wr_singlescale and wr_vecnames. Its header
    names the frequency once and each complex vector twice, over its real and
    its imaginary column. A real vector (vdb(out)) has one column.
    """
    path = Path(path)
    if isinstance(columns, str):
        columns = [columns]
    columns = list(columns)
    if not columns:
        raise LoopError(f"no columns asked of {path}")
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise LoopError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise LoopError(f"{path} is empty")

    # Header
    words = lines[0].split()
    vectors = _header(path, words)
    for name in columns:
        if name not in vectors:
            raise LoopError(f"{path} line 1: no column {name}, the header holds "
                            f"{', '.join(vectors) or 'only frequency'}")

    # Rows
    rows, numbers = [], []
    for number, line in enumerate(lines[1:], start=2):
        row = line.split()
        if not row:
            continue
        if len(row) != len(words):
            raise LoopError(f"{path} line {number}: {len(row)} words, the header has {len(words)}")
        try:
            values = [float(word) for word in row]
        except ValueError:
            word = next(word for word in row if not _parses(word))
            raise LoopError(f"{path} line {number}: {word!r} is not a number") from None
        rows.append(values)
        numbers.append(number)
    if len(rows) < 2:
        raise LoopError(f"{path} holds {len(rows)} rows, a sweep needs at least 2")
    table = np.array(rows)

    # Frequency
    freq = table[:, 0]
    for index, value in enumerate(freq.tolist()):
        if not (math.isfinite(value) and value > 0):
            raise LoopError(f"{path} line {numbers[index]}: frequency {value!r} Hz is not positive")
        if index and not value > freq[index - 1]:
            raise LoopError(f"{path} line {numbers[index]}: frequency {value!r} Hz does not rise "
                            f"from {float(freq[index - 1])!r} Hz")

    # Vectors
    result = {}
    for name in columns:
        column, width = vectors[name]
        block = table[:, column:column + width]
        bad = np.flatnonzero(~np.all(np.isfinite(block), axis=1))
        if bad.size:
            raise LoopError(f"{path} line {numbers[bad[0]]}: {name} is not a finite number")
        result[name] = block[:, 0] + 1j * block[:, 1] if width == 2 else block[:, 0].astype(complex)
    return freq, result


def _parses(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def tian(a, b):
    """Return ratio T = (a b - 1) / (a + b + 2) of Tian's two injections, elementwise.

    a = -v_y / v_x across the series voltage source and b = -i_y / i_x at the
    shunt current source, at one break. Side x feeds the loop input, side y is
    driven by the loop output, and both currents flow in the loop direction.
    """
    a = _complex("a", a)
    b = _complex("b", b)
    if a.shape != b.shape:
        raise LoopError(f"a has shape {a.shape} but b has shape {b.shape}")
    denominator = a + b + 2
    zero = np.flatnonzero(denominator.ravel() == 0)
    if zero.size:
        raise LoopError(f"a + b + 2 is 0 at element {zero[0]}, the return ratio is undefined there")
    return (a * b - 1) / denominator


def loop_figures(freq, gain):
    """DC gain, unity-gain frequency, phase margin and peak of a return ratio T.

    T follows Tian's sign, positive real at dc for negative feedback, so the
    margin is 180 degrees plus the phase of T at the crossing. The phase is
    unwrapped only between the two points around the crossing and the margin
    is wrapped into -180 (open) to 180 degrees, because a return ratio far below
    unity at dc (a fast path beside a closed slow path) may start at any
    multiple of 360 degrees.
    """
    freq = _array("freq", freq)
    gain = _array("gain", gain, complex)
    if len(freq) != len(gain):
        raise LoopError(f"{len(freq)} frequencies but {len(gain)} gains")
    if len(freq) < 2:
        raise LoopError(f"{len(freq)} points, a loop gain needs at least 2")
    if not freq[0] > 0:
        raise LoopError(f"freq[0] is {float(freq[0])!r} Hz, not positive")
    _rising("freq", freq, "Hz")
    zero = np.flatnonzero(gain == 0)
    if zero.size:
        raise LoopError(f"gain[{zero[0]}] is 0, its level in dB is undefined")

    level = 20 * np.log10(np.abs(gain))

    # Unwrapping needs phase steps below 180 degrees between points, so the grid must be dense
    phase = np.degrees(np.unwrap(np.angle(gain)))

    # Last downward crossing
    falls = np.flatnonzero((level[:-1] >= 0) & (level[1:] < 0))
    if not falls.size:
        raise LoopError(f"|T| never falls through unity between {freq[0]:.6g} and {freq[-1]:.6g} Hz "
                        f"(from {level[0]:.4g} dB to {level[-1]:.4g} dB, peak {level.max():.4g} dB)")
    k = falls[-1]
    fraction = level[k] / (level[k] - level[k + 1])
    log_f = np.log10(freq[k]) + fraction * (np.log10(freq[k + 1]) - np.log10(freq[k]))
    phase_at = phase[k] + fraction * (phase[k + 1] - phase[k])

    margin = 180 - (180 - (180 + phase_at)) % 360
    return LoopFigures(dc_gain_db=float(level[0]), ugf_hz=float(10 ** log_f),
                       phase_margin_deg=float(margin), peak_db=float(level.max()))


# ----------------------------------------------------------------------------
# Transient
# ----------------------------------------------------------------------------

def worst_error(times, values, reference, window):
    """Signed worst of values - reference over the final window seconds, and its time."""
    times, values = _waveform(times, values)
    window = _positive("window", window)
    if np.ndim(reference) == 0:
        reference = np.full(len(values), _number("reference", reference))
    else:
        reference = _array("reference", reference)
        if len(reference) != len(values):
            raise LoopError(f"{len(values)} values but {len(reference)} reference values")
    if times[-1] - times[0] < window:
        raise LoopError(f"the run lasts {times[-1] - times[0]:.6g} s, less than the {window:.6g} s window")

    final = np.flatnonzero(times >= times[-1] - window)
    errors = values[final] - reference[final]
    worst = final[np.argmax(np.abs(errors))]
    return float(values[worst] - reference[worst]), float(times[worst])


def start_time(times, error, band, observe):
    """Time of the last exit from |error| <= band, after which error stays inside to the end.

    Returns times[0] when the error never leaves and inf when the last sample
    is outside. The run must go on for observe seconds after the exit.
    """
    times, error = _waveform(times, error, ("times", "error"))
    band = _positive("band", band)
    observe = _number("observe", observe)
    if observe < 0:
        raise LoopError(f"observe must not be negative, not {observe!r}")

    outside = np.flatnonzero(np.abs(error) > band)
    if not outside.size:
        return float(times[0])
    k = outside[-1]
    if k == len(times) - 1:
        return math.inf

    # Band edge crossed between the last sample outside and the next one
    edge = band if error[k] > 0 else -band
    t0, t1, e0, e1 = times[k], times[k + 1], error[k], error[k + 1]
    exit_at = float(t0 + (edge - e0) / (e1 - e0) * (t1 - t0))
    if times[-1] - exit_at < observe:
        raise LoopError(f"the run ends {times[-1] - exit_at:.6g} s after the last exit from +-{band:.6g} "
                        f"at {exit_at:.6g} s, less than the observation of {observe:.6g} s")
    return exit_at


def overshoot(times, values, t_step):
    """Percent overshoot past the last sample of a step that starts at t_step, 0 if none."""
    times, values = _waveform(times, values)
    t_step = _number("t_step", t_step)
    if not times[0] <= t_step < times[-1]:
        raise LoopError(f"t_step {t_step:.6g} s lies outside the run from {times[0]:.6g} s "
                        f"to {times[-1]:.6g} s")

    before = np.flatnonzero(times <= t_step)[-1]
    initial, final = values[before], values[-1]
    step = final - initial
    if step == 0:
        raise LoopError(f"the step from {t_step:.6g} s has size 0 ({initial:.6g} at start and end), "
                        f"so its overshoot is undefined")

    excursion = np.max(np.sign(step) * (values[before + 1:] - final))
    return float(max(excursion, 0.0) / abs(step) * 100)


# ----------------------------------------------------------------------------
# Second-order relations
# ----------------------------------------------------------------------------

def damping_of_overshoot(percent):
    """Damping factor of the second-order step with that percent overshoot."""
    percent = _number("percent", percent)
    if not 0 < percent < 100:
        raise LoopError(f"overshoot of {percent!r} % lies outside 0 to 100 %")
    log = math.log(percent / 100)
    return -log / math.sqrt(math.pi ** 2 + log ** 2)


def margin_of_damping(zeta):
    """Phase margin in degrees of the two-pole loop (integrator and one pole) of closed-loop damping zeta."""
    zeta = _positive("zeta", zeta)
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


def two_pole_overshoot(dc_gain_db, ugf_hz, phase_margin_deg):
    """Percent overshoot of T/(1 + T) for the loop T0/((1 + s/p1)(1 + s/p2)) with these figures.

    The two poles follow from the unity frequency and the margin: with
    theta = 180 - margin, the poles' phases a and b add to theta and
    cos a cos b = 1/T0. A loop with finite dc gain has
    zeta = (p1 + p2) / (2 sqrt(p1 p2 (1 + T0))).
    """
    gain = 10 ** (_number("dc_gain_db", dc_gain_db) / 20)
    unity = _positive("ugf_hz", ugf_hz)
    margin = _number("phase_margin_deg", phase_margin_deg)
    if gain <= 1:
        raise LoopError(f"dc gain {dc_gain_db} dB is not above unity, so no two-pole loop crosses it")
    if not 0 < margin < 180:
        raise LoopError(f"phase margin {margin} deg is outside 0 to 180")
    theta = math.radians(180 - margin)
    spread = 2 / gain - math.cos(theta)
    if abs(spread) > 1:
        raise LoopError(f"no two-pole loop has {dc_gain_db:.2f} dB, {unity:.4g} Hz and {margin:.1f} deg")
    difference = math.acos(spread)
    first, second = (theta + difference) / 2, (theta - difference) / 2
    if first >= math.pi / 2 or second <= 0:
        raise LoopError(f"no two-pole loop with real poles has {dc_gain_db:.2f} dB and {margin:.1f} deg")
    p1, p2 = unity / math.tan(first), unity / math.tan(second)
    zeta = (p1 + p2) / (2 * math.sqrt(p1 * p2 * (1 + gain)))
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)) if zeta < 1 else 0.0


def harmonics(times, values, frequency, start, periods, count=5):
    """Amplitudes of the first count harmonics over whole periods from start, by a DFT of even samples."""
    times, values = _waveform(times, values)
    frequency = _positive("frequency", frequency)
    period = 1 / frequency
    stop = start + periods * period
    if not isinstance(periods, int) or periods < 1:
        raise LoopError(f"periods must be a whole number from 1, not {periods!r}")
    step = float(np.median(np.diff(times)))
    if start < times[0] or stop > times[-1] + 1.5 * step:
        raise LoopError(f"the window {start:.4g} s to {stop:.4g} s is not inside the run, "
                        f"{times[0]:.4g} s to {times[-1]:.4g} s")
    keep = (times >= start - period * 1e-6) & (times < stop - period * 1e-6)
    window, samples = times[keep], values[keep]
    steps = np.diff(window)
    if len(window) < 4 * count or np.ptp(steps) > 1e-3 * steps.mean():
        raise LoopError(f"{len(window)} samples in the window, not evenly spaced; linearize the run first")
    return [float(2 * abs(np.mean(samples * np.exp(-2j * np.pi * k * frequency * window))))
            for k in range(1, count + 1)]


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

def count_within(values, limit):
    """Count of |value| <= limit, and the value of greatest magnitude with its index.

    Infinite values are allowed and fail the limit (a start time that never
    settles); the first of equal magnitudes is the one reported.
    """
    limit = _positive("limit", limit)
    try:
        numbers = [float(value) for value in values]
    except (TypeError, ValueError):
        raise LoopError(f"values must be numbers, not {reprlib.repr(values)}") from None
    if not numbers:
        raise LoopError("no values to count against the limit")
    for index, value in enumerate(numbers):
        if math.isnan(value):
            raise LoopError(f"values[{index}] is nan")

    count = sum(abs(value) <= limit for value in numbers)
    index = max(range(len(numbers)), key=lambda i: (abs(numbers[i]), -i))
    return count, numbers[index], index
