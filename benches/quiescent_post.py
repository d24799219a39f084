"""Supply current less load current in each mode, power-down current and branch currents."""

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
BRANCHES = ["tail", "follower", "diode_pbias", "diode_pfol", "clamp_tail"]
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
        for branch in BRANCHES:
            current = settled(time, waves.column(table, branch, path), when)
            waves.emit(f"{name}_{branch}_ua", abs(current) * 1e6)
    waves.emit("fast_ua", max(quiescent["fast_100ua"], quiescent["fast_5ma"]) * 1e6)
    waves.emit("retention_ua", max(quiescent["retention_1ua"], quiescent["retention_200ua"]) * 1e6)

    # power-down just after EN falls with VOUT still near 1.2 V, and from cold;
    # the supply current alternates from step to step there, so a window mean
    waves.emit("powerdown_vout_high_ua", waves.mean(time, supply, 159e-6, 161e-6) * 1e6)
    waves.emit("powerdown_vout_high_v", waves.at(time, waves.column(table, "v(vout)", path), 160e-6))
    path = waves.run_dir() / "powerdown.txt"
    table = waves.read(path)
    time = waves.column(table, "time", path)
    waves.emit("powerdown_vout_zero_ua", settled(time, waves.column(table, "supply", path), 9.5e-6) * 1e6)


if __name__ == "__main__":
    waves.run_post(main, "quiescent_post")
