"""Figures of the wake cycle: worst settled error, and the peaks after mode change and release."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from pandrop import measure, waves  # noqa: E402

TARGET = 1.2
SETTLED = [
    ("fast_rx_2ma", 9.5e-6),
    ("fast_rx_5ma", 15.5e-6),
    ("fast_150ua", 29.5e-6),
    ("retention_150ua", 39.5e-6),
    ("retention_200ua", 59.5e-6),
    ("retention_1ua", 99.5e-6),
    ("retention_150ua_again", 119.5e-6),
    ("fast_150ua_again", 124.5e-6),
    ("fast_rx_again", 139.5e-6),
]


def recovery(name, time, vout, start, end):
    """Time from an event until VOUT stays within 4 % of 1.2 V, inside the phase."""
    picked = [(t, v) for t, v in zip(time, vout) if start <= t <= end]
    try:
        settle = measure.settling_time([t for t, _ in picked], [v for _, v in picked], TARGET, 0.04, start)
    except ValueError:
        print(f"# {name}: VOUT not back within 4 % before {end * 1e6:g} us")
        return
    waves.emit(f"{name}_recovery_us", settle * 1e6)


def main():
    path = waves.run_dir() / "wake.txt"
    table = waves.read(path)
    time = waves.column(table, "time", path)
    vout = waves.column(table, "v(vout)", path)

    errors = {}
    for name, when in SETTLED:
        errors[name] = abs(waves.at(time, vout, when) - TARGET) / TARGET * 100
        waves.emit(f"error_{name}_pct", errors[name])
    waves.emit("error_pct", max(errors.values()))

    # peaks after the mode fall and after the retention release
    waves.emit("mode_fall_peak_v", max(waves.window(time, vout, 30e-6, 40e-6)))
    waves.emit("release_peak_v", max(waves.window(time, vout, 60e-6, 100e-6)))
    waves.emit("retention_step_low_v", min(waves.window(time, vout, 100e-6, 110e-6)))
    waves.emit("mode_rise_low_v", min(waves.window(time, vout, 120e-6, 125e-6)))
    waves.emit("mode_rise_peak_v", max(waves.window(time, vout, 120e-6, 125e-6)))
    recovery("mode_fall", time, vout, 30e-6, 40e-6)
    recovery("release", time, vout, 60e-6, 100e-6)
    waves.emit("start_peak_v", max(waves.window(time, vout, 1e-6, 10e-6)))
    waves.emit("vout_powerdown_end_v", vout[-1])


if __name__ == "__main__":
    waves.run_post(main, "wake_post")
