"""Worst output error of each mode over its load sweep, with the gate-range diagnostics."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from pandrop import waves  # noqa: E402

TARGET = 1.2
MODES = {"fast": (100e-6, 5e-3), "retention": (1e-6, 200e-6)}
NODES = {"x": "v(xdut.xloop.x)", "cs": "v(xdut.xloop.sense)", "gate_fast": "v(xdut.gate_fast)", "gate_ret": "v(xdut.gate_ret)"}


def main():
    for mode, (light, heavy) in MODES.items():
        path = waves.run_dir() / f"{mode}.txt"
        table = waves.read(path)
        load = waves.column(table, "i-sweep", path)
        vout = waves.column(table, "v(vout)", path)
        if abs(load[0] - light) > 1e-9 or abs(load[-1] - heavy) > 0.01 * heavy:
            raise waves.WaveError(f"{path}: sweep runs {load[0]}..{load[-1]}, expected {light}..{heavy}")
        errors = [abs(value - TARGET) / TARGET * 100 for value in vout]
        waves.emit(f"{mode}_error_pct", max(errors))

        # gate range at both load ends, and x against the load diode
        diode = waves.column(table, "v(xdut.xloop.xcore.xamp.d1)", path)
        for end, index in (("light", 0), ("heavy", -1)):
            waves.emit(f"{mode}_{end}_vout_v", vout[index])
            for label, node in NODES.items():
                waves.emit(f"{mode}_{end}_{label}_v", waves.column(table, node, path)[index])
            x = waves.column(table, NODES["x"], path)[index]
            waves.emit(f"{mode}_{end}_x_minus_diode_v", x - diode[index])


if __name__ == "__main__":
    waves.run_post(main, "regulation_post")
