# ============================================================================
# test_linearity.py    DAC linearity, settling and bias figures
# ============================================================================

import math

import pytest

from roadbed.measure.linearity import LinearityError, check_bias, linearity, settle_time

UNIT = 2.0 ** -22      # A, about 238 nA, so that every figure below is exact
LIMITS = (0.5, 1.0, 0.1)


def currents(*units):
    return [value * UNIT for value in units]


def steps(*units):
    """Currents of code 0 and up from the steps between codes, in units."""
    values = [0.0]
    for step in units:
        values.append(values[-1] + step)
    return currents(*values)


# ----------------------------------------------------------------------------
# Static linearity
# ----------------------------------------------------------------------------

def test_hand_calculation():
    # Codes 0 to 7 in units: 0.5, 1.75, 3, 4.25, 4.875, 5.75, 6.5, 7.5
    # LSB = (7.5 - 0.5) / 7 = 1 unit
    # steps 1.25 1.25 1.25 0.625 0.875 0.75 1
    # DNL, codes 1 to 7: +0.25 +0.25 +0.25 -0.375 -0.125 -0.25 0, worst 0.375 at code 4
    # INL, codes 0 to 7: 0 +0.25 +0.5 +0.75 +0.375 +0.25 0 0, worst 0.75 at code 3
    result = linearity(currents(0.5, 1.75, 3, 4.25, 4.875, 5.75, 6.5, 7.5), *LIMITS)
    assert result.lsb == UNIT
    assert result.dnl == [0, 0.25, 0.25, 0.25, -0.375, -0.125, -0.25, 0]
    assert result.inl == [0, 0.25, 0.5, 0.75, 0.375, 0.25, 0, 0]
    assert (result.dnl_max, result.dnl_code) == (0.375, 4)
    assert (result.inl_max, result.inl_code) == (0.75, 3)
    assert (result.monotonic, result.dnl_ok, result.inl_ok) == (1, 1, 1)


def test_dnl_limit():
    # Steps of 0.5 and 1.5 units: DNL -0.5 at code 1, +0.5 at code 2
    at_limit = linearity(currents(0, 0.5, 2, 3, 4, 5, 6, 7), *LIMITS)
    assert at_limit.dnl_max == 0.5 and at_limit.dnl_ok == 1

    # Code 1 at 0.5 - 2^-53 units gives DNL -(0.5 + 2^-53), one step of a double past the limit
    past = linearity(currents(0, 0.5 - 2 ** -53, 2, 3, 4, 5, 6, 7), *LIMITS)
    assert past.dnl_max == math.nextafter(0.5, 1) and past.dnl_code == 1
    assert past.dnl_ok == 0 and past.inl_ok == 1


def test_inl_limit():
    # Code 2 at 1 unit: INL -1 there
    at_limit = linearity(currents(0, 0.5, 1, 3, 4, 5, 6, 7), *LIMITS)
    assert (at_limit.inl_max, at_limit.inl_code, at_limit.inl_ok) == (1.0, 2, 1)

    # Code 2 at 1 - 2^-52 units gives INL -(1 + 2^-52), one step of a double past the limit
    past = linearity(currents(0, 0.5, 1 - 2 ** -52, 3, 4, 5, 6, 7), *LIMITS)
    assert (past.inl_max, past.inl_code, past.inl_ok) == (math.nextafter(1, 2), 2, 0)


def test_limits_are_the_given_ones():
    result = linearity(currents(0, 0.5, 2, 3, 4, 5, 6, 7), 0.25, 0.25, 0.1)
    assert (result.dnl_ok, result.inl_ok) == (0, 0)


@pytest.mark.parametrize("units, code", [
    ((1.375, 1, 1, 1, 1, 0.75, 0.875), 1),     # larger error first
    ((0.875, 0.75, 1, 1, 1, 1, 1.375), 7),     # larger error last
])
def test_worst_dnl_in_both_orders(units, code):
    result = linearity(steps(*units), *LIMITS)
    assert (result.dnl_max, result.dnl_code) == (0.375, code)


@pytest.mark.parametrize("units, code, sign", [
    ((0, 1.5, 2.25, 3, 4, 5, 6, 7), 1, 1),     # larger error first
    ((0, 1, 2, 3, 4, 4.75, 5.5, 7), 6, -1),    # larger error last
])
def test_worst_inl_in_both_orders(units, code, sign):
    result = linearity(currents(*units), *LIMITS)
    assert (result.inl_max, result.inl_code) == (0.5, code)
    assert result.inl[code] == sign * 0.5


def test_monotonic_step():
    # A step of exactly 0.1 LSB is not rising
    assert linearity(currents(0, 0.1, 2, 3, 4, 5, 6, 7), *LIMITS).monotonic == 0
    assert linearity(currents(0, math.nextafter(0.1, 1), 2, 3, 4, 5, 6, 7), *LIMITS).monotonic == 1


def test_dead_unit():
    # b0 unit dead: odd codes add 1e-5 LSB of leakage instead of one LSB
    lsb = 250e-9
    values = [lsb * (code - code % 2) + 1e-5 * lsb * (code % 2) for code in range(64)]
    result = linearity(values, *LIMITS)
    assert result.monotonic == 0
    assert result.dnl_ok == 0


def test_falling_step_is_not_monotonic():
    assert linearity(currents(0, 1, 2, 3, 2.5, 5, 6, 7), *LIMITS).monotonic == 0


@pytest.mark.parametrize("values, words", [
    ([0, 1, 2, 3, 4, 5], "6 currents given, not a power of two"),
    ([0.0], "1 currents given"),
    ([], "0 currents given"),
    ([7, 6, 5, 4, 3, 2, 1, 0], "end-point LSB is .* not positive"),
    ([1, 1], "end-point LSB is 0.0 A"),
    ([0, 1, float("nan"), 3], r"currents\[2\] is nan"),
    ([0, 1, 2, float("inf")], r"currents\[3\] is inf"),
    ([0, "x"], "must be numbers"),
])
def test_refused_currents(values, words):
    with pytest.raises(LinearityError, match=words):
        linearity(values, *LIMITS)


@pytest.mark.parametrize("limits, words", [
    ((0, 1.0, 0.1), "dnl_limit must be positive"),
    ((0.5, -1.0, 0.1), "inl_limit must be positive"),
    ((0.5, 1.0, 0), "step_lsb must be positive"),
    ((float("nan"), 1.0, 0.1), "dnl_limit is nan, not a finite number"),
    ((0.5, float("inf"), 0.1), "inl_limit is inf, not a finite number"),
])
def test_refused_limits(limits, words):
    with pytest.raises(LinearityError, match=words):
        linearity([0, 1], *limits)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def test_rc_step():
    # 0 to 63 LSB through tau = 20 ns, band 1 LSB:
    # t = tau ln(A / band) = 20 ns * ln(63) = 20 ns * 4.1431 = 82.86 ns
    lsb, tau, start = 250e-9, 20e-9, 100e-9
    times = [n * 0.25e-9 for n in range(8001)]        # 0 to 2 us
    values = [63 * lsb * (1 - math.exp(-(t - start) / tau)) if t > start else 0.0 for t in times]
    settled = settle_time(times, values, start, 63 * lsb, lsb, 1e-6, 2e-6)
    assert settled == pytest.approx(82.86e-9, abs=0.01e-9)


def test_ringing_past_window():
    # Damped ring around the final value: first entry at about 20 ns, but the
    # peak at 1.05 us is still 3 exp(-1.05) = 1.05 band out, past end - window = 1 us
    final, band = 10e-6, 0.25e-6
    times = [n * 1e-9 for n in range(2001)]
    values = [final + 3 * band * math.exp(-t / 1e-6) * math.cos(2 * math.pi * 10e6 * t) for t in times]
    with pytest.raises(LinearityError, match="leaves less than"):
        settle_time(times, values, 0.0, final, band, 1e-6, 2e-6)

    # With a window of 0.5 us the same ring settles just after that peak
    settled = settle_time(times, values, 0.0, final, band, 0.5e-6, 2e-6)
    assert 1.05e-6 < settled < 1.0986e-6


def test_alternating_samples():
    # Trapezoidal ringing: 22.4 and 9.1 uA from one time point to the next about 15.75 uA
    times = [n * 10e-9 for n in range(301)]
    values = [22.4e-6 if n % 2 else 9.1e-6 for n in range(301)]
    with pytest.raises(LinearityError, match="still outside"):
        settle_time(times, values, 0.0, 15.75e-6, 0.25e-6, 1e-6, 3e-6)


def test_later_exit():
    # Enters the band at 8 ns, leaves at 305 ns, is back at 315 ns
    final, band = 4.0, 1.0
    times = [0, 10e-9, 300e-9, 310e-9, 320e-9, 2e-6]
    values = [final - 5, final, final, final + 2, final, final]
    assert settle_time(times, values, 0.0, final, band, 1e-6, 2e-6) == pytest.approx(315e-9, rel=1e-12)


def test_exit_against_window():
    # Exit at 2.0 exactly with end 4 and window 2 passes; a little later fails
    times, final, band = [0.0, 1.5, 2.5, 4.0], 0.0, 1.0
    assert settle_time(times, [5.0, 2.0, 0.0, 0.0], 0.0, final, band, 2.0, 4.0) == 2.0
    with pytest.raises(LinearityError, match="leaves less than"):
        settle_time(times, [5.0, 2.0, 0.0, 0.0], 0.0, final, band, math.nextafter(2.0, 3), 4.0)


def test_never_leaves():
    assert settle_time([0, 1, 2, 3], [1.0, 1.5, 0.5, 1.0], 0.0, 1.0, 0.5, 1.0, 3.0) == 0.0


def test_step_measured_from_step_at():
    # Outside before step_at counts for nothing; the exit at 2.5 is 1.5 after the step
    times = [0.0, 1.0, 2.0, 3.0, 6.0]
    values = [9.0, 9.0, 3.0, 1.0, 1.0]
    assert settle_time(times, values, 1.0, 1.0, 1.0, 1.0, 6.0) == 1.5


@pytest.mark.parametrize("times, words", [
    ([0, 1, 1, 3], "times do not rise: sample 2"),
    ([0, 2, 1, 3], "times do not rise: sample 2"),
])
def test_times_not_rising(times, words):
    with pytest.raises(LinearityError, match=words):
        settle_time(times, [0.0] * 4, 0.0, 0.0, 1.0, 1.0, 3.0)


def test_no_samples_in_window():
    with pytest.raises(LinearityError, match="no sample between"):
        settle_time([0.0, 0.2e-6, 0.5e-6], [0.0] * 3, 0.0, 0.0, 1.0, 1e-6, 2e-6)


@pytest.mark.parametrize("arguments, words", [
    (([0, 1], [0, 1, 2], 0, 0, 1, 1, 3), "2 times but 3 values"),
    (([0], [0], 0, 0, 1, 1, 3), "1 samples"),
    (([0, 1, 3], [0, float("nan"), 0], 0, 0, 1, 1, 3), r"values\[1\] is nan"),
    (([0, 1, 3], [0, 0, 0], 0, 0, 0, 1, 3), "band must be positive"),
    (([0, 1, 3], [0, 0, 0], 0, 0, 1, -1, 3), "window must be positive"),
    (([0, 1, 3], [0, 0, 0], 0, float("inf"), 1, 1, 3), "final is inf"),
    (([0, 1, 3], [0, 0, 0], 2, 0, 1, 1, 3), "not longer than the 1 s window"),
])
def test_refused_waveforms(arguments, words):
    with pytest.raises(LinearityError, match=words):
        settle_time(*arguments)


# ----------------------------------------------------------------------------
# Bias
# ----------------------------------------------------------------------------

def test_bias_inside():
    check_bias([0.0, 0.6, 1.08], [0.0, 0.3, 1.08], 1.08, 250e-9)
    check_bias([0.6], [0.3], 1.08, 250e-9 * 1.19)
    check_bias([0.6], [0.3], 1.08, 250e-9 * 0.81)


@pytest.mark.parametrize("vbp, vcasc, lsb, words", [
    ([0.6, -0.01], [0.3], 250e-9, r"vbp is -0.01 V at sample 1, outside 0 V to vdd 1.08 V"),
    ([1.09], [0.3], 250e-9, r"vbp is 1.09 V at sample 0"),
    ([0.6], [0.3, -0.01], 250e-9, r"vcasc is -0.01 V"),
    ([0.6], [1.09, 0.3], 250e-9, r"vcasc is 1.09 V"),
    ([-2.2e5], [0.3], 26e-9, r"vbp is -220000.0 V"),
    ([0.6], [0.3], 250e-9 * 1.21, r"LSB is 302.5 nA, more than 20 % off 250 nA"),
    ([0.6], [0.3], 250e-9 * 0.79, r"LSB is 197.5 nA"),
    ([0.6], [0.3], -250e-9, r"LSB is -250 nA"),
    ([0.6], [float("nan")], 250e-9, r"vcasc\[0\] is nan"),
    ([], [0.3], 250e-9, "no vbp samples"),
    ([0.6], [0.3], float("inf"), "lsb is inf"),
])
def test_bias_fails(vbp, vcasc, lsb, words):
    with pytest.raises(LinearityError, match=words):
        check_bias(vbp, vcasc, 1.08, lsb)
