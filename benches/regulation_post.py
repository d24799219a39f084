"""Worst output error of each mode over its load sweep, with the gate-range and clamp diagnostics."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from pandrop import measure, waves  # noqa: E402

TARGET = 1.2
MODES = {"fast": (100e-6, 5e-3), "retention": (1e-6, 200e-6)}

# Vectors the deck writes, by the label used in the figures. The deck's save
# and wrdata lines name the same vectors.
PROBES = {
    "x": "v(xdut.xloop.x)",
    "cs": "v(xdut.xloop.sense)",
    "gate_fast": "v(xdut.gate_fast)",
    "gate_ret": "v(xdut.gate_ret)",
    "clamp": "@m.xdut.xloop.xpass.xmc.msky130_fd_pr__nfet_01v8[id]",
}
ENDS = ["x", "cs", "gate_fast", "gate_ret"]

# retention step edges, from the edge to the end of its window
STEPS = {"up": (10e-6, 40e-6), "down": (40e-6, 70e-6)}


def main():
    for mode, (light, heavy) in MODES.items():
        path = waves.run_dir() / f"{mode}.txt"
        table = waves.read(path)
        load = waves.column(table, "i-sweep", path)
        vout = waves.column(table, "v(vout)", path)
        if abs(load[0] - light) > 1e-9 or abs(load[-1] - heavy) > 0.01 * heavy:
            raise waves.WaveError(f"{path}: sweep runs {load[0]}..{load[-1]}, expected {light}..{heavy}")
        probes = {label: waves.column(table, name, path) for label, name in PROBES.items()}
        errors = [abs(value - TARGET) / TARGET * 100 for value in vout]
        waves.emit(f"{mode}_error_pct", max(errors))
        waves.emit(f"{mode}_clamp_ua", max(abs(value) for value in probes["clamp"]) * 1e6)

        # gate range at both load ends
        for end, index in (("light", 0), ("heavy", -1)):
            waves.emit(f"{mode}_{end}_vout_v", vout[index])
            for label in ENDS:
                waves.emit(f"{mode}_{end}_{label}_v", probes[label][index])

    # A small retention step must settle without ringing, on the clamp's loop
    # as well as the main one, in every mismatch sample.
    path = waves.run_dir() / "step.txt"
    table = waves.read(path)
    time = waves.column(table, "time", path)
    vout = waves.column(table, "v(vout)", path)
    for edge, (start, end) in STEPS.items():
        waves.emit(f"retention_step_{edge}_ring_pct", measure.ringing(time, vout, start, end, 2e-6))
        before = waves.at(time, vout, start)
        waves.emit(f"retention_step_{edge}_excursion_mv",
                   max(abs(value - before) for t, value in zip(time, vout) if start <= t <= end) * 1e3)


if __name__ == "__main__":
    waves.run_post(main, "regulation_post")
