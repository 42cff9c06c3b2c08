# ============================================================================
# test_cmloop.py    Common-mode feedback loop figures
# ============================================================================

import math

import numpy as np
import pytest

from roadbed.measure import cmloop
from roadbed.measure.cmloop import (LoopError, count_within, damping_of_overshoot, loop_figures,
                            margin_of_damping, overshoot, read_ac, start_time, tian,
                            worst_error)

GRID = np.logspace(0, 9, 1801)      # Hz, 1 Hz to 1 GHz, 200 points a decade

# Written by ngspice 45 wrdata, with wr_singlescale and wr_vecnames set, from
# v1 in 0 ac 1, r1 in out 1k, c1 out 0 1n and ac dec 2 1k 1meg
RC_WRDATA = (
    " frequency       v(out)          v(out)          v(in)           v(in)          \n"
    " 1.00000000e+03  9.99960523e-01 -6.28293727e-03  1.00000000e+00  0.00000000e+00 \n"
    " 3.16227766e+03  9.99605372e-01 -1.98613356e-02  1.00000000e+00  0.00000000e+00 \n"
    " 1.00000000e+04  9.96067682e-01 -6.25847783e-02  1.00000000e+00  0.00000000e+00 \n"
    " 3.16227766e+04  9.62020936e-01 -1.91145638e-01  1.00000000e+00  0.00000000e+00 \n"
    " 1.00000000e+05  7.16956800e-01 -4.50477243e-01  1.00000000e+00  0.00000000e+00 \n"
    " 3.16227766e+05  2.02108323e-01 -4.01572595e-01  1.00000000e+00  0.00000000e+00 \n"
    " 1.00000000e+06  2.47045230e-02 -1.55223096e-01  1.00000000e+00  0.00000000e+00 \n"
)

# The same deck writing v(out) vdb(out) v(in), first two rows: a real vector takes one column
MIXED_WRDATA = (
    " frequency       v(out)          v(out)          vdb(out)        v(in)           v(in)          \n"
    " 1.00000000e+03  9.99960523e-01 -6.28293727e-03 -1.71449205e-04  1.00000000e+00  0.00000000e+00 \n"
    " 3.16227766e+03  9.99605372e-01 -1.98613356e-02 -1.71418755e-03  1.00000000e+00  0.00000000e+00 \n"
)


def unity(a, b, c):
    """Larger root in f^2 of a f^4 + b f^2 + c = 0, as a frequency."""
    return math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))


def two_pole(a0, f1, f2):
    """Sampled loop and its closed-form dc gain, unity frequency and margin."""
    s = 1j * GRID
    gain = a0 / ((1 + s / f1) * (1 + s / f2))
    ugf = unity(1 / (f1 * f2) ** 2, 1 / f1 ** 2 + 1 / f2 ** 2, 1 - a0 ** 2)
    margin = 180 - math.degrees(math.atan(ugf / f1) + math.atan(ugf / f2))
    return gain, 20 * math.log10(a0), ugf, margin


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def test_read_rc(tmp_path):
    path = tmp_path / "rc.dat"
    path.write_text(RC_WRDATA)
    freq, vectors = read_ac(path, ["v(out)", "v(in)"])

    assert len(freq) == 7 and freq[4] == 1e5
    expected = 1 / (1 + 2j * math.pi * 1e5 * 1e3 * 1e-9)
    assert abs(vectors["v(out)"][4] - expected) < 1e-3 * abs(expected)
    assert np.all(vectors["v(in)"] == 1)


def test_read_real_vector(tmp_path):
    path = tmp_path / "mixed.dat"
    path.write_text(MIXED_WRDATA)
    freq, vectors = read_ac(path, ["vdb(out)", "v(in)", "v(out)"])
    assert vectors["vdb(out)"][1] == -1.71418755e-03
    assert vectors["v(in)"][1] == 1
    assert vectors["v(out)"][1] == 9.99605372e-01 - 1.98613356e-02j


def _edit(line, old, new):
    lines = RC_WRDATA.splitlines(keepends=True)
    lines[line - 1] = lines[line - 1].replace(old, new)
    return "".join(lines)


@pytest.mark.parametrize("text, column, words", [
    (None, "v(out)", "cannot read"),
    (RC_WRDATA, "v(mid)", "line 1: no column v\\(mid\\)"),
    (_edit(4, "9.96067682e-01", "9.96067682e-O1"), "v(out)", "line 4: '9.96067682e-O1' is not a number"),
    (_edit(6, "0.00000000e+00 ", ""), "v(out)", "line 6: 4 words, the header has 5"),
    (_edit(3, "3.16227766e+03", "1.00000000e+03"), "v(out)", "line 3: frequency .* does not rise"),
    ("".join(RC_WRDATA.splitlines(keepends=True)[:2]), "v(out)", "holds 1 rows"),
])
def test_refused_file(tmp_path, text, column, words):
    path = tmp_path / "ac.dat"
    if text is not None:
        path.write_text(text)
    with pytest.raises(LoopError, match=words) as caught:
        read_ac(path, [column])
    assert "ac.dat" in str(caught.value)


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("f2, target", [
    (0.707e6, 45),
    (4e6, 76),
])
def test_two_pole_loop(f2, target):
    gain, dc_db, ugf, margin = two_pole(1000, 1e3, f2)
    assert margin == pytest.approx(target, abs=0.5)

    figures = loop_figures(GRID, gain)
    assert figures.dc_gain_db == pytest.approx(dc_db, abs=0.01)
    assert figures.ugf_hz == pytest.approx(ugf, rel=0.01)
    assert figures.phase_margin_deg == pytest.approx(margin, abs=0.5)
    assert figures.peak_db == pytest.approx(dc_db, abs=0.01)


def test_fast_path_uses_last_crossing():
    # T = 0.5 (1 + s/fz) / ((1 + s/fp1)(1 + s/fp2)) rises through 0 dB near 1.7 kHz
    # and falls through it near 500 MHz; |T| = 1 is a quadratic in f^2
    fz, fp1, fp2 = 1e3, 1e5, 1e7
    s = 1j * GRID
    gain = 0.5 * (1 + s / fz) / ((1 + s / fp1) * (1 + s / fp2))
    ugf = unity(1 / (fp1 * fp2) ** 2, 1 / fp1 ** 2 + 1 / fp2 ** 2 - 0.25 / fz ** 2, 0.75)
    margin = 180 + math.degrees(math.atan(ugf / fz) - math.atan(ugf / fp1) - math.atan(ugf / fp2))

    figures = loop_figures(GRID, gain)
    assert figures.dc_gain_db == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert figures.peak_db == pytest.approx(20 * math.log10(50), abs=0.1)
    assert figures.ugf_hz == pytest.approx(ugf, rel=0.01)
    assert figures.phase_margin_deg == pytest.approx(margin, abs=0.5)


def test_last_of_two_downward_crossings():
    # Real T, straight in dB between decades: falls through 0 dB at 10^0.5 and 10^3.5 Hz
    freq = [1, 10, 100, 1e3, 1e4]
    gain = [10 ** (level / 20) for level in (10, -10, 20, 20, -20)]
    figures = loop_figures(freq, gain)
    assert figures.ugf_hz == pytest.approx(10 ** 3.5, rel=1e-12)
    assert figures.phase_margin_deg == 180


@pytest.mark.parametrize("freq, gain, words", [
    ([1, 10, 100], [0.5, 0.4, 0.1], "never falls through unity"),
    ([1, 10, 100], [5, 4, 2], "never falls through unity"),
    ([1, 10], [2, 0.5, 0.1], "2 frequencies but 3 gains"),
    ([1, 10, 10], [2, 0.5, 0.1], "freq do not rise"),
    ([0, 10, 100], [2, 0.5, 0.1], r"freq\[0\] is 0"),
    ([1, 10, 100], [2, float("nan"), 0.1], r"gain\[1\] is \(?nan"),
    ([1, 10, 100], [2, 0, 0.1], r"gain\[1\] is 0"),
    ([1], [2], "1 points"),
])
def test_refused_loop(freq, gain, words):
    with pytest.raises(LoopError, match=words):
        loop_figures(freq, gain)


def test_tian_hand_case():
    # Amplifier -A with input impedance Zi, driving the break through Zo. The
    # true return ratio is T = A Zi / (Zi + Zo). The voltage injection gives
    # a = A + Zo/Zi and the current injection b = (A + 1) Zi/Zo, and
    # (a b - 1) / (a + b + 2) = T exactly. A = 10, Zi = Zo: a = b = 11, T = 5.
    assert tian(11, 11) == 5

    s = 2j * math.pi * GRID
    amplifier = 1e3 / (1 + s / 1e4)
    zi = np.full(len(s), 50e3)
    zo = 10e3 + 1 / (s * 1e-12)
    a = amplifier + zo / zi
    b = (amplifier + 1) * zi / zo
    np.testing.assert_allclose(tian(a, b), amplifier * zi / (zi + zo), rtol=1e-9)


@pytest.mark.parametrize("a, b, words", [
    ([1, -1], [1, -1], "a \\+ b \\+ 2 is 0 at element 1"),
    ([1, 2], [1], "a has shape"),
    ([1, float("inf")], [1, 2], "a element 1 is"),
])
def test_refused_tian(a, b, words):
    with pytest.raises(LoopError, match=words):
        tian(a, b)


# ----------------------------------------------------------------------------
# Transient
# ----------------------------------------------------------------------------

TIMES = [float(t) for t in range(11)]


@pytest.mark.parametrize("values, worst", [
    ([9, 0, 0, 0, 0, 0, 3, 1, -2, 1, 0], (3.0, 6.0)),      # positive first, 9 before the window
    ([-9, 0, 0, 0, 0, 0, 1, 2, -1, 0, -3], (-3.0, 10.0)),  # negative last
    ([0, 0, 0, 0, 0, 0, -3, 1, 0, 1, 2], (-3.0, 6.0)),     # negative first
    ([0, 0, 0, 0, 0, 0, 1, -2, 0, 1, 3], (3.0, 10.0)),     # positive last
])
def test_worst_error(values, worst):
    assert worst_error(TIMES, values, 0.0, 4.0) == worst

    # Same errors about a moving reference
    reference = [0.5 * t for t in TIMES]
    moved = [value + level for value, level in zip(values, reference)]
    assert worst_error(TIMES, moved, reference, 4.0) == worst


@pytest.mark.parametrize("times, values, reference, window, words", [
    (TIMES, [0] * 11, 0.0, 10.5, "lasts 10 s, less than the 10.5 s window"),
    (TIMES, [0] * 10, 0.0, 4.0, "11 times but 10 values"),
    (TIMES[::-1], [0] * 11, 0.0, 4.0, "times do not rise"),
    (TIMES, [0] * 10 + [float("nan")], 0.0, 4.0, r"values\[10\] is nan"),
    (TIMES, [0] * 11, [0] * 3, 4.0, "11 values but 3 reference"),
    (TIMES, [0] * 11, 0.0, 0.0, "window must be positive"),
])
def test_refused_worst_error(times, values, reference, window, words):
    with pytest.raises(LoopError, match=words):
        worst_error(times, values, reference, window)


def test_ringing_start_time():
    # 1 V damped ring, tau 1 us at 10 MHz, band 0.1 V: the envelope enters the
    # band at tau ln 10 = 2.303 us, so the last exit lies within the half period
    # before it, long after the first entry near 25 ns
    tau, band = 1e-6, 0.1
    times = np.arange(0, 10e-6, 0.5e-9)
    error = np.exp(-times / tau) * np.cos(2 * math.pi * 10e6 * times)
    exit_at = start_time(times, error, band, 1e-6)

    assert tau * math.log(10) - 50e-9 < exit_at <= tau * math.log(10)
    ring = math.exp(-exit_at / tau) * math.cos(2 * math.pi * 10e6 * exit_at)
    assert abs(ring) == pytest.approx(band, rel=1e-3)


@pytest.mark.parametrize("error", [[3.0, 2.0, 0.0, 0.0], [-3.0, -2.0, 0.0, 0.0]])
def test_start_time_observation(error):
    # Exit at 1.5 exactly, 2.5 before the end at 4
    times = [0.0, 1.0, 2.0, 4.0]
    assert start_time(times, error, 1.0, 2.5) == 1.5
    with pytest.raises(LoopError, match="ends 2.5 s after the last exit .* less than the observation"):
        start_time(times, error, 1.0, math.nextafter(2.5, 3))


def test_start_time_ends_outside():
    assert start_time([0.0, 1.0, 2.0], [0.0, 0.0, 3.0], 1.0, 0.5) == math.inf


def test_start_time_never_leaves():
    assert start_time([0.0, 1.0, 2.0], [1.0, -1.0, 0.5], 1.0, 0.5) == 0.0
    assert start_time([2.0, 3.0], [0.0, 0.0], 1.0, 5.0) == 2.0


@pytest.mark.parametrize("times, error, band, words", [
    ([0.0, 1.0], [0.0], 1.0, "2 times but 1 error"),
    ([1.0, 0.0], [0.0, 0.0], 1.0, "times do not rise"),
    ([0.0, 1.0], [0.0, float("inf")], 1.0, r"error\[1\] is inf"),
    ([0.0, 1.0], [0.0, 0.0], 0.0, "band must be positive"),
])
def test_refused_start_time(times, error, band, words):
    with pytest.raises(LoopError, match=words):
        start_time(times, error, band, 0.5)


def second_order(zeta, t_step, start, end):
    """Step from start to end at t_step through 1 MHz natural frequency."""
    omega = 2 * math.pi * 1e6
    damped = omega * math.sqrt(1 - zeta ** 2)
    times = np.arange(0, 21e-6, 1e-9)
    t = np.clip(times - t_step, 0, None)
    rise = 1 - np.exp(-zeta * omega * t) * (np.cos(damped * t) + zeta * omega / damped * np.sin(damped * t))
    return times, start + (end - start) * rise


@pytest.mark.parametrize("zeta", [0.3, 0.6])
@pytest.mark.parametrize("start, end", [(0.2, 1.2), (1.2, 0.2)])
def test_second_order_overshoot(zeta, start, end):
    textbook = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    times, values = second_order(zeta, 1e-6, start, end)
    assert overshoot(times, values, 1e-6) == pytest.approx(textbook, abs=0.5)


def test_no_overshoot():
    times = np.arange(0, 10e-6, 1e-9)
    values = np.where(times > 1e-6, 1 - np.exp(-(times - 1e-6) / 0.2e-6), 0.0)
    assert overshoot(times, values, 1e-6) == 0.0


@pytest.mark.parametrize("values, t_step, words", [
    ([1.0, 2.0, 1.0], 0.5, "size 0"),
    ([1.0, 2.0, 3.0], -0.5, "outside the run"),
    ([1.0, 2.0, 3.0], 2.0, "outside the run"),
    ([1.0, "x", 3.0], 0.5, "must be real numbers"),
])
def test_refused_overshoot(values, t_step, words):
    with pytest.raises(LoopError, match=words):
        overshoot([0.0, 1.0, 2.0], values, t_step)


# ----------------------------------------------------------------------------
# Second-order relations
# ----------------------------------------------------------------------------

def test_damping_and_margin():
    zeta = damping_of_overshoot(16.3)
    assert zeta == pytest.approx(0.5, abs=1e-3)
    assert margin_of_damping(zeta) == pytest.approx(51.8, abs=0.1)
    assert damping_of_overshoot(100 * math.exp(-math.pi * 0.5 / math.sqrt(0.75))) == pytest.approx(0.5, rel=1e-12)


def test_margin_matches_loop():
    # Closed loop of A0 / ((1 + s/w1)(1 + s/w2)): wn^2 = (1 + A0) w1 w2 and
    # 2 zeta wn = w1 + w2, so zeta 0.5 puts w2 at the root of
    # w2^2 - (A0 - 1) w1 w2 + w1^2 = 0, near A0 w1
    a0, f1 = 1e4, 10.0
    f2 = f1 * ((a0 - 1) + math.sqrt((a0 - 1) ** 2 - 4)) / 2
    assert (f1 + f2) / (2 * math.sqrt((1 + a0) * f1 * f2)) == pytest.approx(0.5, rel=1e-12)

    gain, _, _, _ = two_pole(a0, f1, f2)
    assert loop_figures(GRID, gain).phase_margin_deg == pytest.approx(margin_of_damping(0.5), abs=1.0)


@pytest.mark.parametrize("call, value", [
    (damping_of_overshoot, 0.0),
    (damping_of_overshoot, 100.0),
    (damping_of_overshoot, float("nan")),
    (margin_of_damping, 0.0),
    (margin_of_damping, -0.5),
])
def test_refused_second_order(call, value):
    with pytest.raises(LoopError):
        call(value)


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

def test_count_at_limit():
    limit = 0.3
    assert count_within([0.1, -limit, 0.2], limit) == (3, -limit, 1)
    assert count_within([limit, limit * 1.0001], limit) == (1, limit * 1.0001, 1)


@pytest.mark.parametrize("values, worst, index", [
    ([-3.0, 1.0, 2.0], -3.0, 0),
    ([3.0, 1.0, -2.0], 3.0, 0),
    ([1.0, 2.0, -3.0], -3.0, 2),
    ([1.0, -2.0, 3.0], 3.0, 2),
    ([1.0, math.inf], math.inf, 1),
])
def test_count_worst(values, worst, index):
    assert count_within(values, 2.5)[1:] == (worst, index)


@pytest.mark.parametrize("values, limit, words", [
    ([], 1.0, "no values"),
    ([1.0, float("nan")], 1.0, r"values\[1\] is nan"),
    ([1.0], 0.0, "limit must be positive"),
    ([1.0], float("nan"), "limit is nan"),
])
def test_refused_count(values, limit, words):
    with pytest.raises(LoopError, match=words):
        count_within(values, limit)


# ----------------------------------------------------------------------------
# Two-pole overshoot from the loop figures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("gain, p1, p2", [(5.2, 2e6, 40e6), (30.0, 1e5, 20e6), (3.0, 5e6, 8e6)])
def test_two_pole_overshoot(gain, p1, p2):
    """Figures of a sampled two-pole loop give back the overshoot of its closed loop, by hand from zeta."""
    freq = np.logspace(0, 10, 2001)
    s = 2j * np.pi * freq
    figures = cmloop.loop_figures(freq, gain / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2))))
    zeta = (p1 + p2) / (2 * np.sqrt(p1 * p2 * (1 + gain)))
    expected = 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2)) if zeta < 1 else 0.0
    found = cmloop.two_pole_overshoot(figures.dc_gain_db, figures.ugf_hz, figures.phase_margin_deg)
    assert found == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("args, words", [((0.0, 1e6, 60.0), "not above unity"), ((14.0, 1e6, 0.0), "outside 0"),
                                         ((14.0, 1e6, 180.0), "outside 0"), ((14.0, -1.0, 60.0), "positive"),
                                         ((6.0, 1e6, 170.0), "no two-pole loop"),
                                         ((float("nan"), 1e6, 60.0), "dc_gain_db")])
def test_refused_two_pole_overshoot(args, words):
    with pytest.raises(cmloop.LoopError, match=words):
        cmloop.two_pole_overshoot(*args)


# ----------------------------------------------------------------------------
# Harmonics
# ----------------------------------------------------------------------------

def test_harmonics_of_known_sines():
    f = 2e6
    times = np.arange(0, 11 / f, 1 / f / 2000)
    values = 1e-6 * np.sin(2 * np.pi * f * times) + 3e-9 * np.sin(2 * np.pi * 3 * f * times + 0.4) \
        + 1e-8 * np.cos(2 * np.pi * 2 * f * times) + 5e-7
    found = cmloop.harmonics(times, values, f, 3 / f, 8)
    assert found[0] == pytest.approx(1e-6, rel=1e-6)
    assert found[1] == pytest.approx(1e-8, rel=1e-4)
    assert found[2] == pytest.approx(3e-9, rel=1e-4)
    assert found[3] < 1e-14 and found[4] < 1e-14


@pytest.mark.parametrize("case, words", [("late", "not inside the run"), ("uneven", "not evenly spaced"),
                                         ("periods", "whole number"), ("nan", "finite")])
def test_refused_harmonics(case, words):
    f = 2e6
    times = np.arange(0, 11 / f, 1 / f / 200)
    values = np.sin(2 * np.pi * f * times)
    start, periods = 3 / f, 8
    if case == "late":
        start = 4 / f
    elif case == "uneven":
        times = times + 0.3 * (times[1] - times[0]) * np.sin(np.arange(len(times)) * 0.7)
    elif case == "periods":
        periods = 7.5
    else:
        values[5] = np.nan
    with pytest.raises(cmloop.LoopError, match=words):
        cmloop.harmonics(times, values, f, start, periods)


# ----------------------------------------------------------------------------
# Margin wrapped into -180 to 180 degrees
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("turns", [-1, 0, 1, 2])
def test_margin_independent_of_whole_turns(turns):
    """A loop whose phase starts a whole number of turns away gives the same margin."""
    freq = np.logspace(0, 9, 1801)
    s = 2j * np.pi * freq
    gain = 10 / ((1 + s / (2 * np.pi * 1e5)) * (1 + s / (2 * np.pi * 3e6)))
    base = loop_figures(freq, gain).phase_margin_deg
    shifted = gain * np.exp(2j * np.pi * turns)
    assert loop_figures(freq, shifted).phase_margin_deg == pytest.approx(base, abs=1e-6)


def test_unstable_margin_is_negative():
    """Three poles with a high gain cross unity past -180 degrees: the margin is negative, not above 180."""
    freq = np.logspace(0, 9, 1801)
    s = 2j * np.pi * freq
    gain = 1000 / (1 + s / (2 * np.pi * 1e4)) ** 3
    figures = loop_figures(freq, gain)
    crossing = 2 * np.pi * figures.ugf_hz / (2 * np.pi * 1e4)
    expected = 180 - 3 * np.degrees(np.arctan(crossing))
    assert expected < 0
    assert figures.phase_margin_deg == pytest.approx(expected, abs=0.5)
