"""Supply current less load current in each mode, power-down current and branch currents."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from pandrop import waves  # noqa: E402

# (name, time) of settled points in the first run
POINTS = [
    ("fast_100ua", 19.5e-6),
    ("fast_5ma", 39.5e-6),
    ("retention_1ua", 99.5e-6),
    ("retention_200ua", 149.5e-6),
]
BRANCHES = ["tail", "follower", "diode_pbias", "diode_pfol", "clamp_tail"]


def main():
    path = waves.run_dir() / "quiescent.txt"
    table = waves.read(path)
    time = waves.column(table, "time", path)
    supply = waves.column(table, "supply", path)
    load = waves.column(table, "load", path)
    quiescent = {}
    for name, when in POINTS:
        quiescent[name] = waves.at(time, supply, when) - waves.at(time, load, when)
        waves.emit(f"{name}_ua", quiescent[name] * 1e6)
        for branch in BRANCHES:
            current = waves.at(time, waves.column(table, branch, path), when)
            waves.emit(f"{name}_{branch}_ua", abs(current) * 1e6)
    waves.emit("fast_ua", max(quiescent["fast_100ua"], quiescent["fast_5ma"]) * 1e6)
    waves.emit("retention_ua", max(quiescent["retention_1ua"], quiescent["retention_200ua"]) * 1e6)

    # power-down just after EN falls with VOUT still near 1.2 V, and from cold
    waves.emit("powerdown_vout_high_ua", waves.at(time, supply, 160e-6) * 1e6)
    waves.emit("powerdown_vout_high_v", waves.at(time, waves.column(table, "v(vout)", path), 160e-6))
    path = waves.run_dir() / "powerdown.txt"
    table = waves.read(path)
    time = waves.column(table, "time", path)
    waves.emit("powerdown_vout_zero_ua", waves.at(time, waves.column(table, "supply", path), 9.5e-6) * 1e6)


if __name__ == "__main__":
    waves.run_post(main, "quiescent_post")
