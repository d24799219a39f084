import math

import numpy as np
import pytest
from scipy.optimize import brentq

from pandrop import measure

FREQ = np.logspace(0, 9, 9 * 20 + 1)


def two_pole(freq, gain, pole1, pole2):
    s = 1j * freq
    return gain / ((1 + s / pole1) * (1 + s / pole2))


# two-pole loop

def test_two_pole_crossing_and_margin():
    gain, pole1, pole2 = 1000.0, 1e3, 1e6

    # |T| = 1 is a quadratic in f^2
    a = 1 / (pole1 ** 2 * pole2 ** 2)
    b = 1 / pole1 ** 2 + 1 / pole2 ** 2
    c = 1 - gain ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / pole1) + math.atan(crossover / pole2))

    crossings = measure.loop_crossings(FREQ, two_pole(FREQ, gain, pole1, pole2))
    assert len(crossings) == 1
    assert crossings[0]["freq"] == pytest.approx(crossover, rel=0.01)
    assert crossings[0]["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert measure.phase_margin(FREQ, two_pole(FREQ, gain, pole1, pole2)) == pytest.approx(margin, abs=0.5)
    assert 50 < margin < 55


def test_phase_margin_is_independent_of_sweep_start():
    loop = two_pole(FREQ, 1000.0, 1e3, 1e6)
    later = FREQ > 10.0
    assert measure.phase_margin(FREQ[later], loop[later]) == pytest.approx(
        measure.phase_margin(FREQ, loop), abs=0.01
    )


# Miller-like loop: a zero below crossover and a resonant pole pair above it

GAIN, POLE1, POLE2, ZERO, RESONANCE, QUALITY = 1000.0, 1e3, 1e5, 3e5, 1e6, 5.0


def resonant_loop(freq):
    s = 1j * freq
    pair = 1 + s / (QUALITY * RESONANCE) + (s / RESONANCE) ** 2
    return GAIN * (1 + s / ZERO) / ((1 + s / POLE1) * (1 + s / POLE2) * pair)


def resonant_phase(freq):
    pair = math.atan2(freq / (QUALITY * RESONANCE), 1 - (freq / RESONANCE) ** 2)
    return math.degrees(
        math.atan(freq / ZERO) - math.atan(freq / POLE1) - math.atan(freq / POLE2) - pair
    )


def exact_crossings(loop, phase):
    dense = np.logspace(0, 9, 200001)
    level = np.log10(np.abs(loop(dense)))
    roots = []
    for i in np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]:
        root = brentq(lambda f: math.log10(abs(loop(f))), dense[i], dense[i + 1], xtol=1e-9)
        roots.append((root, 180 + phase(root)))
    return roots


def check_crossings(freq, loop, phase):
    expected = exact_crossings(loop, phase)
    crossings = measure.loop_crossings(freq, loop(freq))
    assert len(crossings) == len(expected) == 3
    for found, (crossover, margin) in zip(crossings, expected):
        assert found["freq"] == pytest.approx(crossover, rel=0.01)
        assert found["pm_deg"] == pytest.approx(margin, abs=0.5)
    return [margin for _, margin in expected]


def test_three_crossings_worst_last():
    freq = np.logspace(0, 9, 9 * 50 + 1)
    margins = check_crossings(freq, resonant_loop, resonant_phase)

    # the crossing above the resonance is the worst
    assert min(margins) == margins[2] < 0 < margins[0]
    assert measure.phase_margin(freq, resonant_loop(freq)) == pytest.approx(min(margins), abs=0.5)


NOTCH = 1e5


def notch_loop(freq):
    # a high-Q zero pair cut into a 1/f loop pulls |T| below 1 for a few kHz
    s = 1j * freq
    pair = 1 + s / (50 * NOTCH) + (s / NOTCH) ** 2
    return 3e3 * pair / ((1 + s / 1e3) * (1 + s / NOTCH) ** 2)


def notch_phase(freq):
    pair = math.atan2(freq / (50 * NOTCH), 1 - (freq / NOTCH) ** 2)
    return math.degrees(pair - math.atan(freq / 1e3) - 2 * math.atan(freq / NOTCH))


def test_three_crossings_worst_first():
    freq = np.logspace(0, 9, 9 * 500 + 1)
    margins = check_crossings(freq, notch_loop, notch_phase)
    assert min(margins) == margins[0]
    assert margins[0] < margins[2] < margins[1]
    assert measure.phase_margin(freq, notch_loop(freq)) == pytest.approx(margins[0], abs=0.5)


# gain margin

def test_gain_margin_three_equal_poles():
    # the phase reaches -180 at sqrt(3) * pole, where |T| = gain / 8
    gain, pole = 4.0, 1e5
    loop = gain / (1 + 1j * FREQ / pole) ** 3
    margins = measure.gain_margins(FREQ, loop)
    assert len(margins) == 1
    assert margins[0] == pytest.approx(20 * math.log10(8 / gain), abs=0.05)
    assert margins[0] == pytest.approx(6.02, abs=0.05)


def test_gain_margin_unstable_is_negative():
    loop = 20.0 / (1 + 1j * FREQ / 1e5) ** 3
    assert measure.gain_margins(FREQ, loop)[0] == pytest.approx(20 * math.log10(8 / 20), abs=0.05)


def test_gain_margin_two_poles_is_empty():
    assert measure.gain_margins(FREQ, two_pole(FREQ, 1000.0, 1e3, 1e6)) == []


# attenuation where T comes closest to the negative real axis

def test_closest_gain_margin_equals_the_gain_margin_at_a_crossing():
    loop = 4.0 / (1 + 1j * FREQ / 1e5) ** 3
    assert measure.closest_gain_margin(FREQ, loop) == pytest.approx(6.02, abs=0.05)

    # the least of several
    assert measure.closest_gain_margin(FREQ, resonant_loop(FREQ)) == min(measure.gain_margins(FREQ, resonant_loop(FREQ)))


def short_turn(freq):
    """Two poles at 1 kHz and 100 kHz and a zero at 10 MHz.

    The phase falls towards -180 and turns back near 1 MHz, about 11.5 degrees
    short of it.
    """
    s = 1j * freq
    return 1000.0 * (1 + s / 1e7) / ((1 + s / 1e3) * (1 + s / 1e5))


def test_closest_gain_margin_where_the_phase_turns_back():
    dense = np.logspace(0, 10, 400001)
    loop = short_turn(dense)
    closest = np.argmin(180 - np.abs(np.degrees(np.angle(loop))))
    assert dense[closest] == pytest.approx(1e6, rel=0.01)
    expected = -20 * math.log10(abs(loop[closest]))
    assert measure.gain_margins(FREQ, short_turn(FREQ)) == []
    assert measure.closest_gain_margin(FREQ, short_turn(FREQ)) == pytest.approx(expected, abs=0.1)
    assert 180 - abs(math.degrees(np.angle(loop[closest]))) == pytest.approx(11.5, abs=0.5)

    # twice the gain is 6 dB less margin
    assert measure.closest_gain_margin(FREQ, 2 * short_turn(FREQ)) == pytest.approx(expected - 6.02, abs=0.1)


def test_closest_gain_margin_input_errors():
    with pytest.raises(ValueError, match="complex"):
        measure.closest_gain_margin(FREQ, np.abs(short_turn(FREQ)))
    with pytest.raises(ValueError, match="positive real low-frequency gain"):
        measure.closest_gain_margin(FREQ, -short_turn(FREQ))
    with pytest.raises(ValueError, match="points"):
        measure.closest_gain_margin(FREQ[:-1], short_turn(FREQ))


# phase reference: margins in (-180, 180], gain margins at every odd multiple of 180

@pytest.mark.parametrize("angle, wrapped", [
    (0.0, 0.0), (4.7, 4.7), (364.7, 4.7), (-355.3, 4.7), (-715.3, 4.7),
    (180.0, 180.0), (-180.0, 180.0), (540.0, 180.0), (-540.0, 180.0),
    (-179.5, -179.5), (180.5, -179.5), (179.5, 179.5), (-180.5, 179.5),
])
def test_wrap_degrees(angle, wrapped):
    assert measure.wrap_degrees(angle) == pytest.approx(wrapped, abs=1e-9)
    assert -180.0 < measure.wrap_degrees(angle) <= 180.0


def shaped_loop(freq, crossover, phase_at_crossover):
    """|T| = crossover / f, phase linear in log f from 0 at the first sample.

    Both are straight lines in log f, so the interpolated crossing is exact.
    """
    span = math.log10(crossover / freq[0])
    phase = np.radians(phase_at_crossover * np.log10(freq / freq[0]) / span)
    return crossover / freq * np.exp(1j * phase)


@pytest.mark.parametrize("phase_at_crossover, margin", [
    (-175.3, 4.7),
    (184.7, 4.7),      # a rising phase once read 364.7
    (-535.3, 4.7),
    (-895.3, 4.7),     # past -540 before the crossing
    (-184.7, -4.7),
    (-544.7, -4.7),
    (175.3, -4.7),
    (-359.5, -179.5),
    (-360.5, 179.5),
    (-0.5, 179.5),
    (0.5, -179.5),
])
def test_margin_is_the_angle_from_minus_one(phase_at_crossover, margin):
    freq = np.logspace(1, 7, 6 * 100 + 1)
    loop = shaped_loop(freq, 1.234e5, phase_at_crossover)
    crossings = measure.loop_crossings(freq, loop)
    assert len(crossings) == 1
    assert crossings[0]["freq"] == pytest.approx(1.234e5, rel=1e-6)
    assert crossings[0]["pm_deg"] == pytest.approx(margin, abs=1e-6)


def test_poles_and_delay_past_minus_540():
    gain, pole1, pole2, delay = 1000.0, 1e3, 1e7, 2.232e-6

    def loop(f):
        s = 1j * f
        return gain * np.exp(-2j * math.pi * f * delay) / ((1 + s / pole1) * (1 + s / pole2))

    def phase(f):
        return -math.degrees(math.atan(f / pole1) + math.atan(f / pole2)) - 360 * f * delay

    # |T| = 1 is a quadratic in f^2, as for the two-pole loop
    a = 1 / (pole1 ** 2 * pole2 ** 2)
    b = 1 / pole1 ** 2 + 1 / pole2 ** 2
    c = 1 - gain ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    assert phase(crossover) < -540
    margin = 180 + phase(crossover) + 720
    assert 4 < margin < 6

    freq = np.logspace(1, math.log10(2e6), 400 * 5 + 1)
    crossings = measure.loop_crossings(freq, loop(freq))
    assert len(crossings) == 1
    assert crossings[0]["freq"] == pytest.approx(crossover, rel=1e-3)
    assert crossings[0]["pm_deg"] == pytest.approx(margin, abs=0.2)

    # T is negative real at -180, -540, -900, -1260 and -1620 degrees within the sweep
    expected = []
    for level in (-180, -540, -900, -1260, -1620):
        where = brentq(lambda f: phase(f) - level, 1e3, 2e6, xtol=1e-6)
        expected.append(-20 * math.log10(abs(loop(where))))
    margins = measure.gain_margins(freq, loop(freq))
    assert margins == pytest.approx(expected, abs=0.05)
    assert margins[0] < 0 < margins[2]


def test_nine_equal_poles():
    # each pole gives 20 deg at -180 and 60 deg at -540, where |T| = gain / 2^9
    gain, pole = 100.0, 1e5
    freq = np.logspace(2, 8, 6 * 200 + 1)
    loop = gain / (1 + 1j * freq / pole) ** 9
    margins = measure.gain_margins(freq, loop)
    assert margins == pytest.approx([
        20 * math.log10(1 / math.cos(math.radians(20)) ** 9 / gain),
        20 * math.log10(2 ** 9 / gain),
    ], abs=0.02)
    assert margins[1] == pytest.approx(14.19, abs=0.01)

    # the crossing lies between -360 and -540
    crossover = pole * math.sqrt(gain ** (2 / 9) - 1)
    margin = 180 - 9 * math.degrees(math.atan(crossover / pole)) + 360
    assert margin == pytest.approx(61.5, abs=0.1)
    assert measure.phase_margin(freq, loop) == pytest.approx(margin, abs=0.05)


def test_rising_phase_mirrors_the_falling_one():
    # three equal poles with 184.7 deg at the crossing, and the same loop with its phase rising
    per_pole = math.radians(184.7 / 3)
    pole = 1e5
    gain = (1 + math.tan(per_pole) ** 2) ** 1.5
    freq = np.logspace(2, 8, 6 * 200 + 1)
    falling = gain / (1 + 1j * freq / pole) ** 3
    rising = np.conj(falling)
    assert measure.phase_margin(freq, falling) == pytest.approx(-4.7, abs=0.02)
    assert measure.phase_margin(freq, rising) == pytest.approx(4.7, abs=0.02)

    # both are negative real at sqrt(3) * pole, where |T| = gain / 8
    for loop in (falling, rising):
        assert measure.gain_margins(freq, loop) == pytest.approx([20 * math.log10(8 / gain)], abs=0.02)


# garbled loop data

def test_loop_input_errors():
    loop = two_pole(FREQ, 1000.0, 1e3, 1e6)
    with pytest.raises(ValueError):
        measure.loop_crossings(FREQ, loop[:-1])
    with pytest.raises(ValueError):
        measure.loop_crossings(FREQ[:2], loop[:2])
    with pytest.raises(ValueError):
        measure.loop_crossings(FREQ[::-1], loop)
    with pytest.raises(ValueError):
        measure.loop_crossings(np.abs(loop), loop)
    with pytest.raises(ValueError):
        measure.loop_crossings(FREQ, np.abs(loop))
    broken = loop.copy()
    broken[10] = complex("nan")
    with pytest.raises(ValueError):
        measure.loop_crossings(FREQ, broken)
    broken[10] = complex("inf")
    with pytest.raises(ValueError):
        measure.phase_margin(FREQ, broken)
    bad_freq = FREQ.copy()
    bad_freq[5] = np.nan
    with pytest.raises(ValueError):
        measure.gain_margins(bad_freq, loop)
    with pytest.raises(ValueError):
        measure.loop_crossings([], [])


def test_loop_without_crossing_raises():
    with pytest.raises(ValueError, match="not above 1"):
        measure.loop_crossings(FREQ, two_pole(FREQ, 0.5, 1e3, 1e6))
    with pytest.raises(ValueError, match="never crosses"):
        measure.phase_margin(FREQ, two_pole(FREQ, 1e6, 1e8, 1e9))


def test_loop_with_wrong_sign_raises():
    with pytest.raises(ValueError, match="positive real"):
        measure.loop_crossings(FREQ, -two_pole(FREQ, 1000.0, 1e3, 1e6))


# settling

START = 2e-6


def first_order(time, tau, initial, final):
    rising = final + (initial - final) * np.exp(-(time - START) / tau)
    return np.where(time < START, initial, rising)


def test_settling_first_order():
    tau = 1e-7
    time = np.linspace(0, 4e-6, 40001)
    value = first_order(time, tau, 0.0, 1.0)
    assert measure.settling_time(time, value, 1.0, 0.01, START) == pytest.approx(
        math.log(100) * tau, rel=1e-3
    )
    assert math.log(100) == pytest.approx(4.605, abs=1e-3)


def test_settling_band_is_relative_to_final():
    # a fall from 3 to 2 enters the lower edge of 2 +- 0.02 at tau * ln(50)
    tau = 1e-7
    time = np.linspace(0, 4e-6, 40001)
    value = first_order(time, tau, 3.0, 2.0)
    assert measure.settling_time(time, value, 2.0, 0.01, START) == pytest.approx(
        math.log(50) * tau, rel=1e-3
    )


def second_order(delay, zeta, omega):
    damped = omega * math.sqrt(1 - zeta ** 2)
    envelope = np.exp(-zeta * omega * delay)
    ripple = np.cos(damped * delay) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * delay)
    return np.where(delay < 0, 0.0, 1 - envelope * ripple)


@pytest.mark.parametrize("scale", [1.0, -1.5])
def test_settling_underdamped(scale):
    zeta, omega, band = 0.2, 2 * math.pi * 1e6, 0.01

    # exact answer: last root of |y - 1| = band on a dense grid, refined with brentq
    dense = np.linspace(0, 10e-6, 1000001)
    error = np.abs(second_order(dense, zeta, omega) - 1) - band
    last = np.nonzero(error > 0)[0][-1]
    expected = brentq(
        lambda t: abs(float(second_order(np.array(t), zeta, omega)) - 1) - band,
        dense[last], dense[last + 1], xtol=1e-15,
    )
    bound = math.log(1 / (band * math.sqrt(1 - zeta ** 2))) / (zeta * omega)
    assert 0.8 * bound < expected < bound

    time = np.linspace(0, START + 10e-6, 12001)
    value = scale * second_order(time - START, zeta, omega)
    found = measure.settling_time(time, value, scale, band, START)
    assert found == pytest.approx(expected, rel=0.005)


def test_settling_interpolates_at_band_edge():
    # on a piecewise-linear record the answer is exact
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    ramp = np.array([0.0, 0.0, 1.0, 1.0, 1.0])
    assert measure.settling_time(time, ramp, 1.0, 0.01, 1.0) == pytest.approx(0.99, abs=1e-12)
    overshoot = np.array([0.0, 0.0, 1.1, 1.0, 1.0])
    assert measure.settling_time(time, overshoot, 1.0, 0.01, 1.0) == pytest.approx(1.9, abs=1e-12)
    undershoot = np.array([2.0, 2.0, 0.9, 1.0, 1.0])
    assert measure.settling_time(time, undershoot, 1.0, 0.01, 0.5) == pytest.approx(2.4, abs=1e-12)


def test_settling_inside_band_from_start():
    time = np.linspace(0, 1, 11)
    assert measure.settling_time(time, np.full(11, 1.001), 1.0, 0.01, 0.3) == 0.0


def test_settling_errors():
    time = np.linspace(0, 4e-6, 401)
    value = first_order(time, 1e-7, 0.0, 1.0)
    with pytest.raises(ValueError, match="not settled"):
        measure.settling_time(time, first_order(time, 1e-6, 0.0, 1.0), 1.0, 0.01, START)
    with pytest.raises(ValueError):
        measure.settling_time(time, value[:-1], 1.0, 0.01, START)
    with pytest.raises(ValueError):
        measure.settling_time(time[::-1], value, 1.0, 0.01, START)
    with pytest.raises(ValueError):
        measure.settling_time(time, value, 1.0, 0.0, START)
    with pytest.raises(ValueError):
        measure.settling_time(time, value, 1.0, -0.01, START)
    with pytest.raises(ValueError):
        measure.settling_time(time, value, 1.0, 0.01, 5e-6)
    with pytest.raises(ValueError):
        measure.settling_time(time, value, 1.0, 0.01, -1e-9)
    with pytest.raises(ValueError):
        measure.settling_time(time, value, float("nan"), 0.01, START)
    broken = value.copy()
    broken[300] = np.nan
    with pytest.raises(ValueError):
        measure.settling_time(time, broken, 1.0, 0.01, START)
    with pytest.raises(ValueError):
        measure.settling_time([], [], 1.0, 0.01, 0.0)


# worst of two modes

def test_worst():
    assert measure.worst([3.0, 1.0], "min") == 1.0
    assert measure.worst([1.0, 3.0], "min") == 1.0
    assert measure.worst([3.0, 1.0], "max") == 3.0
    assert measure.worst([1.0, 3.0], "max") == 3.0
    assert measure.worst([-2.0, 5.0], "min") == -2.0


def test_worst_errors():
    with pytest.raises(ValueError):
        measure.worst([], "min")
    with pytest.raises(ValueError):
        measure.worst([1.0, float("nan")], "max")
    with pytest.raises(ValueError):
        measure.worst([1.0, None], "max")
    with pytest.raises(ValueError):
        measure.worst([1.0, 2.0], "mean")


def test_first_crossing_rising_and_falling():
    axis = np.linspace(0.0, 10.0, 11)
    assert measure.first_crossing(axis, axis, 3.3) == pytest.approx(3.3, abs=1e-12)
    assert measure.first_crossing(axis, 10.0 - axis, 3.3) == pytest.approx(6.7, abs=1e-12)


def test_first_crossing_after_start():
    axis = np.linspace(0.0, 10.0, 11)
    valley = np.abs(axis - 5.0)
    assert measure.first_crossing(axis, valley, 2.0) == pytest.approx(3.0, abs=1e-12)
    assert measure.first_crossing(axis, valley, 2.0, start=4.5) == pytest.approx(7.0, abs=1e-12)
    # a start between samples opens on the interpolated value
    assert measure.first_crossing(axis, valley, 0.25, start=4.5) == pytest.approx(4.75, abs=1e-12)


def test_first_crossing_errors():
    axis = np.linspace(0.0, 10.0, 11)
    with pytest.raises(ValueError, match="never reaches"):
        measure.first_crossing(axis, axis, 12.0)
    with pytest.raises(ValueError, match="never reaches"):
        measure.first_crossing(axis, np.abs(axis - 5.0), 2.0, start=8.0)
    with pytest.raises(ValueError):
        measure.first_crossing(axis, np.where(axis == 4.0, np.nan, axis), 3.3)
    with pytest.raises(ValueError):
        measure.first_crossing(axis[::-1], axis, 3.3)
    with pytest.raises(ValueError):
        measure.first_crossing(axis, axis[:-1], 3.3)
    with pytest.raises(ValueError):
        measure.first_crossing(axis, axis, 3.3, start=11.0)


# Ringing after a step

def damped_step(decay, omega, sign=1.0, end=40e-6):
    """Deviation sign * 10 mV * exp(-t / decay) * cos(omega t) from 1.2 V after 10 us."""
    time = np.linspace(0, end, 8001)
    value = np.where(time < 10e-6, 1.2, 1.2 + sign * 0.01 * np.exp(-(time - 10e-6) / decay)
                     * np.cos(omega * (time - 10e-6)))
    return time, value


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_ringing_of_a_damped_cosine(sign):
    # extremes at 0 and pi / omega: the second is exp(-pi / (omega decay)) of the first
    decay, omega = 2e-6, 2 * math.pi * 0.5e6
    time, value = damped_step(decay, omega, sign)
    expected = 100 * math.exp(-math.pi / (omega * decay))
    assert measure.ringing(time, value, 10e-6, 40e-6, 2e-6) == pytest.approx(expected, rel=0.02)


def test_ringing_of_a_first_order_recovery_is_zero():
    time = np.linspace(0, 40e-6, 4001)
    value = np.where(time < 10e-6, 1.2, 1.2 - 0.02 * np.exp(-(time - 10e-6) / 1e-6))
    assert measure.ringing(time, value, 10e-6, 40e-6, 2e-6) == pytest.approx(0.0, abs=1e-6)


def test_ringing_grows_with_less_damping():
    light = measure.ringing(*damped_step(4e-6, 2 * math.pi * 0.5e6), 10e-6, 40e-6, 2e-6)
    heavy = measure.ringing(*damped_step(1e-6, 2 * math.pi * 0.5e6), 10e-6, 40e-6, 2e-6)
    assert light > 2 * heavy > 0


@pytest.mark.parametrize("start, end", [(10e-6, 50e-6), (-1e-6, 30e-6), (30e-6, 20e-6)])
def test_ringing_window_outside_the_record_fails(start, end):
    time, value = damped_step(2e-6, 1e6)
    with pytest.raises(ValueError):
        measure.ringing(time, value, start, end, 2e-6)


def test_ringing_refuses_nan():
    time, value = damped_step(2e-6, 1e6)
    value[100] = float("nan")
    with pytest.raises(ValueError):
        measure.ringing(time, value, 10e-6, 40e-6, 2e-6)


# Damping of a step response

def stepped(zeta, frequency=1e6, sign=-1.0, overdamped=False):
    """The output before and after a 10 ns edge at 1 us: a second-order step of 5 mV in the given direction."""
    time = np.linspace(0, 6e-6, 3001)
    omega = 2 * math.pi * frequency
    delay = np.maximum(time - 1.01e-6, 0.0)
    if overdamped:
        fast, slow = omega * (zeta + math.sqrt(zeta ** 2 - 1)), omega * (zeta - math.sqrt(zeta ** 2 - 1))
        response = 1 - (fast * np.exp(-slow * delay) - slow * np.exp(-fast * delay)) / (fast - slow)
    else:
        response = second_order(delay, zeta, omega)
    return time, 1.2 + sign * 5e-3 * response


@pytest.mark.parametrize("zeta", [0.2, 0.5])
@pytest.mark.parametrize("sign", [-1, 1])
def test_damping_of_a_second_order_step(zeta, sign):
    time, value = stepped(zeta, sign=sign)
    found = measure.damping_ratio(time, value, 1e-6, 1.01e-6, 6e-6, sign)
    assert found == pytest.approx(zeta, abs=0.01)


def test_damping_of_a_dip_with_a_slow_tail():
    # the load step's shape: a ringing dip and a slow recovery, whose period does not fit the window
    time = np.linspace(0, 4e-6, 2001)
    delay = np.maximum(time - 0.06e-6, 0.0)
    zeta, omega = 0.4, 2 * math.pi * 1.5e6
    ring = np.exp(-zeta * omega * delay) * np.sin(omega * math.sqrt(1 - zeta ** 2) * delay)
    value = 1.2 - 4e-3 * ring - 1e-3 * (1 - np.exp(-delay / 5e-6))
    assert measure.damping_ratio(time, value, 0.05e-6, 0.06e-6, 4e-6, -1) == pytest.approx(zeta, abs=0.01)


def test_damping_of_an_overdamped_step():
    time, value = stepped(2.0, overdamped=True)
    found = measure.damping_ratio(time, value, 1e-6, 1.01e-6, 6e-6, -1)
    assert found == pytest.approx(2.0, rel=0.02)


def test_damping_of_a_first_order_step_raises():
    time = np.linspace(0, 6e-6, 3001)
    value = 1.2 - 5e-3 * (1 - np.exp(-np.maximum(time - 1.01e-6, 0.0) / 0.3e-6))
    with pytest.raises(ValueError, match="no pole pair"):
        measure.damping_ratio(time, value, 1e-6, 1.01e-6, 6e-6, -1)


def test_damping_step_of_the_wrong_sign_raises():
    time, value = stepped(0.3, sign=1.0)
    with pytest.raises(ValueError, match="expected sign"):
        measure.damping_ratio(time, value, 1e-6, 1.01e-6, 6e-6, -1)


@pytest.mark.parametrize("start, end, stop", [
    (1.01e-6, 1e-6, 6e-6),      # edge swapped
    (1e-6, 1.01e-6, 1e-6),      # stop before the edge
    (1e-6, 1.01e-6, 7e-6),      # stop past the record
    (-1e-6, 1.01e-6, 6e-6),     # start before the record
])
def test_damping_window_out_of_order_raises(start, end, stop):
    time, value = stepped(0.3)
    with pytest.raises(ValueError, match="in order"):
        measure.damping_ratio(time, value, start, end, stop, -1)


def test_damping_input_errors():
    time, value = stepped(0.3)
    with pytest.raises(ValueError):
        measure.damping_ratio(time, value[:-1], 1e-6, 1.01e-6, 6e-6, -1)
    with pytest.raises(ValueError):
        measure.damping_ratio([], [], 1e-6, 1.01e-6, 6e-6, -1)
    with pytest.raises(ValueError):
        measure.damping_ratio(time[::-1], value, 1e-6, 1.01e-6, 6e-6, -1)
    with pytest.raises(ValueError, match="sign"):
        measure.damping_ratio(time, value, 1e-6, 1.01e-6, 6e-6, 0)
    broken = value.copy()
    broken[1500] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.damping_ratio(time, broken, 1e-6, 1.01e-6, 6e-6, -1)
    with pytest.raises(ValueError, match="does not move"):
        measure.damping_ratio(time, np.full(len(time), 1.2), 1e-6, 1.01e-6, 6e-6, -1)
    with pytest.raises(ValueError, match="too few samples"):
        measure.damping_ratio(time[::40], value[::40], 1e-6, 1.01e-6, 6e-6, -1)
    noise = np.random.default_rng(1).normal(0, 2e-3, len(time))
    with pytest.raises(ValueError, match="sum of modes"):
        measure.damping_ratio(time, value + noise, 1e-6, 1.01e-6, 6e-6, -1)
