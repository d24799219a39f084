"""Worst output error of each load sweep, with the gate-range and clamp diagnostics."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from pandrop import waves  # noqa: E402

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

# fast mode from no load, swept through the list reference
LIGHT_REFERENCE = "@blight[i]"
LIGHT_SINK = "@m.xlo.msky130_fd_pr__nfet_01v8[id]"
LIGHT_FULL = 100e-6

# The mirror's leakage at zero reference must stay well under the first load
# point (1 uA), or the first point is not no load.
NO_LOAD_SINK = 10e-9


def error_pct(vout):
    return max(abs(value - TARGET) / TARGET * 100 for value in vout)


def sweep(mode, light, heavy):
    path = waves.run_dir() / f"{mode}.txt"
    table = waves.read(path)
    load = waves.column(table, "i-sweep", path)
    vout = waves.column(table, "v(vout)", path)
    if abs(load[0] - light) > 1e-9 or abs(load[-1] - heavy) > 0.01 * heavy:
        raise waves.WaveError(f"{path}: sweep runs {load[0]}..{load[-1]}, expected {light}..{heavy}")
    probes = {label: waves.column(table, name, path) for label, name in PROBES.items()}
    waves.emit(f"{mode}_error_pct", error_pct(vout))
    waves.emit(f"{mode}_clamp_ua", max(abs(value) for value in probes["clamp"]) * 1e6)

    # gate range at both load ends
    for end, index in (("light", 0), ("heavy", -1)):
        waves.emit(f"{mode}_{end}_vout_v", vout[index])
        for label in ENDS:
            waves.emit(f"{mode}_{end}_{label}_v", probes[label][index])


def fast_light():
    path = waves.run_dir() / "fast_light.txt"
    table = waves.read(path)
    reference = waves.column(table, LIGHT_REFERENCE, path)
    sink = waves.column(table, LIGHT_SINK, path)
    vout = waves.column(table, "v(vout)", path)
    probes = {label: waves.column(table, PROBES[label], path) for label in ENDS}
    if reference[0] != 0 or abs(reference[-1] - LIGHT_FULL) > 0.01 * LIGHT_FULL:
        raise waves.WaveError(f"{path}: sweep runs {reference[0]}..{reference[-1]}, expected 0..{LIGHT_FULL}")
    if abs(sink[0]) > NO_LOAD_SINK:
        raise waves.WaveError(f"{path}: the mirror sinks {sink[0] * 1e9:.3g} nA at no load")
    waves.emit("fast_light_error_pct", error_pct(vout))

    # no-load end
    waves.emit("fast_light_noload_vout_v", vout[0])
    for label in ENDS:
        waves.emit(f"fast_light_noload_{label}_v", probes[label][0])
    waves.emit("fast_light_noload_sink_na", abs(sink[0]) * 1e9)


def main():
    for mode, (light, heavy) in MODES.items():
        sweep(mode, light, heavy)
    fast_light()


if __name__ == "__main__":
    waves.run_post(main, "regulation_post")
