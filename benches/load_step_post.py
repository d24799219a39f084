"""Undershoot for the fast load steps, the overshoot and peak on release, and the ringing of the retention step."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from pandrop import measure, waves  # noqa: E402

STEP_UP = 20e-6
STEP_DOWN = 40e-6
END = 60e-6

# the limit of the project row fast_release_peak, against which the release to
# no load is timed
PEAK_LIMIT = 1.32

# retention step edges, each to the end of its window
RETENTION_STEPS = {"up": (2e-6, 32e-6), "down": (32e-6, 62e-6)}


def figures(name, prefix):
    path = waves.run_dir() / name
    table = waves.read(path)
    time = waves.column(table, "time", path)
    vout = waves.column(table, "v(vout)", path)
    before = waves.at(time, vout, STEP_UP - 0.1e-6)
    under = before - min(waves.window(time, vout, STEP_UP, STEP_DOWN))
    waves.emit(f"{prefix}undershoot_mv", abs(under) * 1e3)
    held = waves.at(time, vout, STEP_DOWN - 0.1e-6)
    peak = max(waves.window(time, vout, STEP_DOWN, END))
    waves.emit(f"{prefix}release_overshoot_mv", abs(peak - held) * 1e3)
    waves.emit(f"{prefix}release_peak_v", peak)


def time_above(name, prefix):
    """Time after the release that VOUT spends above PEAK_LIMIT, in us."""
    path = waves.run_dir() / name
    table = waves.read(path)
    time = waves.column(table, "time", path)
    vout = waves.column(table, "v(vout)", path)
    if time[-1] < END:
        raise waves.WaveError(f"{path}: the record ends at {time[-1]:g} s, before {END:g} s")
    total = 0.0
    for (t0, v0), (t1, v1) in zip(zip(time, vout), zip(time[1:], vout[1:])):
        if t1 <= STEP_DOWN:
            continue
        if v0 > PEAK_LIMIT and v1 > PEAK_LIMIT:
            total += t1 - max(t0, STEP_DOWN)
        elif (v0 > PEAK_LIMIT) != (v1 > PEAK_LIMIT):
            crossing = t0 + (PEAK_LIMIT - v0) / (v1 - v0) * (t1 - t0)
            total += (crossing - max(t0, STEP_DOWN)) if v0 > PEAK_LIMIT else (t1 - max(crossing, STEP_DOWN))
    waves.emit(f"{prefix}above_1v32_us", max(total, 0.0) * 1e6)


def retention_figures(name):
    path = waves.run_dir() / name
    table = waves.read(path)
    time = waves.column(table, "time", path)
    vout = waves.column(table, "v(vout)", path)
    for edge, (start, end) in RETENTION_STEPS.items():
        waves.emit(f"retention_step_{edge}_ring_pct", measure.ringing(time, vout, start, end, 2e-6))
        before = waves.at(time, vout, start)
        waves.emit(f"retention_step_{edge}_excursion_mv",
                   max(abs(value - before) for value in waves.window(time, vout, start, end)) * 1e3)


def main():
    figures("step.txt", "")
    figures("step_fast_edge.txt", "listed_5ma_10ns_")
    figures("step_no_load.txt", "listed_no_load_")
    time_above("step_no_load.txt", "listed_no_load_")
    retention_figures("retention_step.txt")


if __name__ == "__main__":
    waves.run_post(main, "load_step_post")
