"""Supply current less load current in each mode, and power-down current."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from pandrop import waves  # noqa: E402

# (name, time) of settled points in the first run; each figure is the mean
# over the microsecond before it
POINTS = [
    ("fast_100ua", 19.5e-6),
    ("fast_5ma", 39.5e-6),
    ("retention_1ua", 99.5e-6),
    ("retention_200ua", 149.5e-6),
]
POWERDOWN = [("vout_zero", 0.0), ("vout_high", 1.2)]
POWERDOWN_WINDOW = (10e-6, 20e-6)
WINDOW = 1e-6


def settled(time, values, when):
    return waves.mean(time, values, when - WINDOW, when)


def main():
    path = waves.run_dir() / "quiescent.txt"
    table = waves.read(path)
    time = waves.column(table, "time", path)
    supply = waves.column(table, "supply", path)
    load = waves.column(table, "load", path)
    quiescent = {}
    for name, when in POINTS:
        quiescent[name] = settled(time, supply, when) - settled(time, load, when)
        waves.emit(f"{name}_ua", quiescent[name] * 1e6)
    waves.emit("fast_ua", max(quiescent["fast_100ua"], quiescent["fast_5ma"]) * 1e6)
    waves.emit("retention_ua", max(quiescent["retention_1ua"], quiescent["retention_200ua"]) * 1e6)

    # power-down with VOUT held low and high; the supply current alternates from
    # step to step there, so a window mean over the settled end of each run
    powerdown = {}
    for name, held in POWERDOWN:
        path = waves.run_dir() / f"powerdown_{name}.txt"
        table = waves.read(path)
        time = waves.column(table, "time", path)
        vout = waves.window(time, waves.column(table, "v(vout)", path), *POWERDOWN_WINDOW)
        if max(abs(value - held) for value in vout) > 0.01:
            raise waves.WaveError(f"{path}: VOUT is not held at {held} V")
        current = waves.mean(time, waves.column(table, "supply", path), *POWERDOWN_WINDOW)
        powerdown[name] = abs(current)
        waves.emit(f"powerdown_{name}_ua", powerdown[name] * 1e6)
    waves.emit("powerdown_ua", max(powerdown.values()) * 1e6)


if __name__ == "__main__":
    waves.run_post(main, "quiescent_post")
