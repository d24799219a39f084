"""Reading ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import math
import os
import pathlib
import sys


class WaveError(RuntimeError):
    pass


def run_dir():
    """The signoff run folder of a post script, or the current folder."""
    return pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))


def read(path):
    """Columns of a wrdata file, by vector name. Complex vectors come as re, im pairs."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file (did the simulation run?)")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise WaveError(f"{path}: no data rows")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise WaveError(f"{path}:{number}: unparsed line") from error
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise WaveError(f"{path}:{number}: NaN or inf")
        rows.append(values)
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise WaveError(f"{path}: rows of unequal length")
    columns = list(zip(*rows))
    if width != len(names):
        raise WaveError(f"{path}: {len(names)} names but {width} columns")

    # complex vectors come as two columns under one repeated name
    table = {}
    index = 0
    while index < width:
        name = names[index]
        if index + 1 < width and names[index + 1] == name:
            table[name] = [complex(a, b) for a, b in zip(columns[index], columns[index + 1])]
            index += 2
        else:
            if name in table:
                raise WaveError(f"{path}: vector {name} appears twice")
            table[name] = list(columns[index])
            index += 1
    return table


def column(table, name, path="wave"):
    if name not in table:
        raise WaveError(f"{path}: no vector {name!r}; have {', '.join(table)}")
    return table[name]


def at(time, values, when):
    """Linear interpolation of a waveform at one time inside the record."""
    if not time[0] <= when <= time[-1]:
        raise WaveError(f"time {when} outside the record {time[0]}..{time[-1]}")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span <= 0:
        return values[low]
    share = (when - time[low]) / span
    return values[low] + share * (values[high] - values[low])


def window(time, values, start, end):
    """Samples inside [start, end], with the interpolated end points."""
    if not start < end:
        raise WaveError(f"empty window {start}..{end}")
    picked = [at(time, values, start)]
    picked += [v for t, v in zip(time, values) if start < t < end]
    picked.append(at(time, values, end))
    return picked


def mean(time, values, start, end):
    """Time-weighted mean over [start, end], by the trapezoid rule on the samples.

    A voltage source's current in a transient can alternate from one time step
    to the next (trapezoidal integration), so a single sample can be off by more
    than the figure; the mean over a window is not.
    """
    picked = window(time, values, start, end)
    times = [start] + [t for t in time if start < t < end] + [end]
    area = sum((t1 - t0) * (v0 + v1) / 2 for t0, t1, v0, v1 in zip(times, times[1:], picked, picked[1:]))
    return area / (end - start)


def emit(name, value, unit_scale=1.0):
    """Print one figure for signoff; refuse a value that is not a number."""
    value = float(value) * unit_scale
    if math.isnan(value) or math.isinf(value):
        raise WaveError(f"figure {name} is {value}")
    print(f"{name} = {value:.6g}")


def run_post(main, name):
    """Run a post script's main; a missing or garbled waveform ends it with status 1."""
    try:
        main()
    except (WaveError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
