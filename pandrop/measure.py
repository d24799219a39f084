"""Loop stability and settling measurements on simulated waveforms."""

import math

import numpy as np


def _loop_data(freq, loop):
    freq = np.asarray(freq)
    loop = np.asarray(loop)
    if freq.ndim != 1 or loop.ndim != 1:
        raise ValueError("frequency and loop must be one-dimensional")
    if len(freq) != len(loop):
        raise ValueError(f"frequency has {len(freq)} points, loop has {len(loop)}")
    if len(freq) < 3:
        raise ValueError("a loop sweep needs at least 3 points")
    if not np.iscomplexobj(loop):
        raise ValueError("loop must be complex, a real array carries no phase")
    if np.iscomplexobj(freq) or not np.issubdtype(freq.dtype, np.number):
        raise ValueError("frequency must be real")
    freq = freq.astype(float)
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(loop)):
        raise ValueError("NaN or inf in the loop sweep")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must be positive and strictly increasing")
    if np.any(loop == 0):
        raise ValueError("loop is exactly zero at some frequency")

    # A positive real T at the lowest frequency sets the phase reference. A negative
    # one means the return ratio was taken with the wrong sign.
    if loop[0].real <= 0:
        raise ValueError(
            f"loop at {freq[0]:g} Hz has phase {math.degrees(np.angle(loop[0])):.1f} deg, "
            "expected a positive real low-frequency gain"
        )
    magnitude = np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    return np.log10(freq), magnitude, phase


def _crossings(axis, level):
    """Sample index and fraction of every crossing of axis through level."""
    above = axis > level
    found = []
    for i in np.nonzero(above[:-1] != above[1:])[0]:
        fraction = (axis[i] - level) / (axis[i] - axis[i + 1])
        found.append((int(i), float(fraction)))
    return found


def _at(values, i, fraction):
    return float(values[i] + fraction * (values[i + 1] - values[i]))


def wrap_degrees(angle):
    """An angle in degrees brought into (-180, 180]."""
    return 180.0 - (180.0 - angle) % 360.0


def loop_crossings(freq, loop):
    log_freq, magnitude, phase = _loop_data(freq, loop)
    if magnitude[0] <= 0:
        raise ValueError(f"|T| at {10 ** log_freq[0]:g} Hz is {10 ** magnitude[0]:.3g}, not above 1")
    found = _crossings(magnitude, 0.0)
    if not found:
        raise ValueError("|T| never crosses 1 in the sweep")

    # The margin is the angle from -1 to T at the crossing, whatever number of
    # turns the unwrapped phase has made on the way there.
    return [
        {"freq": 10 ** _at(log_freq, i, fraction), "pm_deg": wrap_degrees(180.0 + _at(phase, i, fraction))}
        for i, fraction in found
    ]


def phase_margin(freq, loop):
    return min(crossing["pm_deg"] for crossing in loop_crossings(freq, loop))


def gain_margins(freq, loop):
    """Gain margin at every frequency where T is negative real, in order of frequency.

    T is negative real wherever the unwrapped phase passes an odd multiple of
    180 degrees (-180, -540, -900, and +180 for a rising phase), so each of
    those levels is searched.
    """
    _, magnitude, phase = _loop_data(freq, loop)
    lowest = math.floor((phase.min() - 180.0) / 360.0)
    highest = math.ceil((phase.max() - 180.0) / 360.0)
    found = []
    for turn in range(lowest, highest + 1):
        found += _crossings(phase, 180.0 + 360.0 * turn)
    return [-20.0 * _at(magnitude, i, fraction) for i, fraction in sorted(found)]


def closest_gain_margin(freq, loop):
    """Attenuation of T, in dB, where T comes closest to the negative real axis.

    Where the phase reaches -180 degrees this is the least gain margin. Where
    the phase turns back short of it the gain margin is unbounded, and the
    attenuation at the phase's closest approach is a lower bound of it.
    """
    log_freq, magnitude, _ = _loop_data(freq, loop)
    margins = gain_margins(freq, loop)
    if margins:
        return min(margins)

    # vertex of a parabola through the nearest sample and its neighbours
    distance = 180.0 - np.abs(np.degrees(np.angle(np.asarray(loop))))
    k = int(np.clip(np.argmin(distance), 1, len(distance) - 2))
    x, y = log_freq[k - 1:k + 2], distance[k - 1:k + 2]
    curve = np.polyfit(x - x[1], y, 2)
    vertex = x[1] - curve[1] / (2 * curve[0]) if curve[0] > 0 else x[int(np.argmin(y))]
    vertex = min(max(vertex, x[0]), x[2])
    return float(-20.0 * np.interp(vertex, log_freq, magnitude))


def settling_time(time, value, final, band, start):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1:
        raise ValueError("time and value must be one-dimensional")
    if len(time) != len(value):
        raise ValueError(f"time has {len(time)} points, value has {len(value)}")
    if len(time) < 2:
        raise ValueError("a waveform needs at least 2 points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise ValueError("NaN or inf in the waveform")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must be strictly increasing")
    if not math.isfinite(final) or final == 0:
        raise ValueError(f"final value {final!r} cannot carry a relative band")
    if not math.isfinite(band) or band <= 0:
        raise ValueError(f"band {band!r} must be positive")
    if not time[0] <= start <= time[-1]:
        raise ValueError(f"start {start:g} s is outside the record {time[0]:g} s to {time[-1]:g} s")

    # window from start
    first = np.searchsorted(time, start, side="right")
    times = np.concatenate(([start], time[first:]))
    values = np.concatenate(([np.interp(start, time, value)], value[first:]))

    tolerance = band * abs(final)
    outside = np.abs(values - final) > tolerance
    if outside[-1]:
        raise ValueError(
            f"not settled: {values[-1]:g} is outside {final:g} +- {tolerance:g} at the end of the record"
        )
    if not np.any(outside):
        return 0.0

    # leave the band for the last time
    i = int(np.nonzero(outside)[0][-1])
    edge = final + math.copysign(tolerance, values[i] - final)
    fraction = (edge - values[i]) / (values[i + 1] - values[i])
    return float(times[i] + fraction * (times[i + 1] - times[i]) - start)


def worst(values, pick):
    if pick not in ("min", "max"):
        raise ValueError(f"pick must be 'min' or 'max', not {pick!r}")
    values = list(values)
    if not values:
        raise ValueError("no values to pick from")
    try:
        numbers = [float(value) for value in values]
    except (TypeError, ValueError):
        raise ValueError(f"non-numeric value in {values!r}") from None
    if any(math.isnan(number) for number in numbers):
        raise ValueError(f"NaN in {values!r}")
    return min(numbers) if pick == "min" else max(numbers)


def first_crossing(axis, value, level, start=None):
    """Where value first passes level, rising or falling, at or after start on the axis."""
    axis = np.asarray(axis, dtype=float)
    value = np.asarray(value, dtype=float)
    if axis.ndim != 1 or value.ndim != 1 or len(axis) != len(value):
        raise ValueError("axis and value must be one-dimensional and of equal length")
    if len(axis) < 2:
        raise ValueError("a curve needs at least 2 points")
    if not np.all(np.isfinite(axis)) or not np.all(np.isfinite(value)) or not math.isfinite(level):
        raise ValueError("NaN or inf in the curve or level")
    if np.any(np.diff(axis) <= 0):
        raise ValueError("axis must be strictly increasing")
    if start is None:
        start = axis[0]
    if not axis[0] <= start <= axis[-1]:
        raise ValueError(f"start {start:g} is outside {axis[0]:g} to {axis[-1]:g}")

    first = np.searchsorted(axis, start, side="right")
    opening = np.interp(start, axis, value)
    axis = np.concatenate(([start], axis[first:]))
    value = np.concatenate(([opening], value[first:]))
    if value[0] == level:
        return float(start)
    side = value > level
    changed = np.nonzero(side[1:] != side[:-1])[0]
    if not len(changed):
        raise ValueError(f"never reaches {level:g} after {start:g} (from {value[0]:g} to {value[-1]:g})")
    i = int(changed[0])
    fraction = (level - value[i]) / (value[i + 1] - value[i])
    return float(axis[i] + fraction * (axis[i + 1] - axis[i]))


def ringing(time, value, start, end, final_span):
    """Second excursion against the first, in percent, after a step at start.

    The final value is the mean of the last final_span of the window. The first
    excursion is the largest deviation from it; the second is the largest
    deviation of the opposite sign after that. A response that never crosses
    its final value gives 0.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1 or len(time) != len(value):
        raise ValueError("time and value must be one-dimensional and of equal length")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise ValueError("NaN or inf in the waveform")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must be strictly increasing")
    if not (time[0] <= start < end - final_span <= time[-1]) or final_span <= 0:
        raise ValueError(f"window {start:g} s to {end:g} s with a final span of {final_span:g} s "
                         f"does not fit the record {time[0]:g} s to {time[-1]:g} s")

    inside = (time >= start) & (time <= end)
    tail = (time >= end - final_span) & (time <= end)
    if np.count_nonzero(inside) < 3 or np.count_nonzero(tail) < 2:
        raise ValueError("too few samples in the window")
    final = float(np.mean(value[tail]))
    deviation = value[inside] - final
    first = int(np.argmax(np.abs(deviation)))
    main = deviation[first]
    if main == 0:
        return 0.0
    opposite = -np.sign(main) * deviation[first:]
    return float(max(0.0, opposite.max()) / abs(main) * 100)


def _pencil_poles(samples, step, tolerance):
    """Poles and amplitudes of a sum of exponential modes through uniform samples.

    This is the matrix pencil method: the modes span the leading singular vectors
    of the samples' Hankel matrix, and a shift of one sample multiplies each mode
    by its pole.
    """
    count = len(samples)
    width = count // 3
    hankel = np.array([samples[i:i + width + 1] for i in range(count - width)])
    _, singular, right = np.linalg.svd(hankel, full_matrices=False)
    order = int(np.count_nonzero(singular > tolerance * singular[0]))
    basis = right[:order].conj().T
    shifts = np.linalg.eigvals(np.linalg.pinv(basis[:-1]) @ basis[1:])
    modes = np.vander(shifts, count, increasing=True).T
    amplitudes = np.linalg.lstsq(modes, samples.astype(complex), rcond=None)[0]
    residual = samples - (modes @ amplitudes).real
    return np.log(shifts.astype(complex)) / step, amplitudes, residual


def damping_ratio(time, value, start, end, stop, sign, points=400):
    """Damping ratio of the least damped pole pair in the response to a step.

    The step's edge runs from start to end, and the response from end to stop
    is fitted with a sum of exponential modes. A complex pair counts if it
    swings by at least 2 % of the largest excursion and completes a period in
    the window. Two real poles p1 and p2 form a pair as well, with a ratio of
    (p1 + p2) / (2 sqrt(p1 p2)), at least 1. sign is the expected direction of
    the first excursion from the level before the step (-1 for the dip after
    a load rise); an excursion the other way raises, as does a response that
    the modes cannot follow.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1 or len(time) != len(value):
        raise ValueError("time and value must be one-dimensional and of equal length")
    if len(time) < 3:
        raise ValueError("a step response needs at least 3 points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise ValueError("NaN or inf in the step response")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must be strictly increasing")
    if sign not in (-1, 1):
        raise ValueError(f"sign must be -1 or 1, not {sign!r}")
    if not time[0] <= start < end < stop <= time[-1]:
        raise ValueError(f"edge {start:g} s to {end:g} s and stop {stop:g} s do not lie in order "
                         f"inside the record {time[0]:g} s to {time[-1]:g} s")
    if np.count_nonzero((time > end) & (time < stop)) < points // 4:
        raise ValueError("too few samples between the edge and the stop")

    # first excursion
    grid = np.linspace(end, stop, points)
    samples = np.interp(grid, time, value)
    before = float(np.interp(start, time, value))
    excursion = samples - before
    largest = excursion[np.argmax(np.abs(excursion))]
    if largest == 0:
        raise ValueError("the output does not move after the step")
    if np.sign(largest) != sign:
        raise ValueError(f"the first excursion is {largest:+.3g}, against the expected sign {sign:+d}")

    # modes of the deviation from the last sample
    deviation = samples - samples[-1]
    peak = float(np.max(np.abs(deviation)))
    poles, amplitudes, residual = _pencil_poles(deviation, grid[1] - grid[0], 1e-3)
    if np.sqrt(np.mean(residual ** 2)) > 0.02 * peak:
        raise ValueError("the step response does not follow a sum of modes")

    # candidate pairs
    window = stop - end
    strong = np.abs(amplitudes) * np.where(poles.imag != 0, 2, 1) >= 0.02 * peak
    ratios = []
    real = []
    for pole, keep in zip(poles, strong):
        if not keep:
            continue
        if pole.imag > 0 and pole.imag * window >= 2 * math.pi:
            ratios.append(-pole.real / abs(pole))
        elif pole.imag == 0 and pole.real < 0 and -pole.real * window >= 1:
            real.append(-pole.real)
    for i, first in enumerate(real):
        for second in real[i + 1:]:
            ratios.append((first + second) / (2 * math.sqrt(first * second)))
    if not ratios:
        raise ValueError("no pole pair in the step response")
    return float(min(ratios))
