"""Undershoot for the fast load step, the overshoot and peak on release, and the ringing of the retention step."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from pandrop import measure, waves  # noqa: E402

STEP_UP = 20e-6
STEP_DOWN = 40e-6
END = 60e-6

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
    retention_figures("retention_step.txt")


if __name__ == "__main__":
    waves.run_post(main, "load_step_post")
